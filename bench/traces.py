"""Readers for the files that the benches write."""

import os
import sys
from pathlib import Path

import numpy as np


class TraceError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: (time, value)}.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2 n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such trace file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TraceError(f"{path}: unreadable trace ({error})") from None
    if data.size == 0:
        raise TraceError(f"{path}: empty trace")
    if data.shape[1] != 2 * len(names):
        raise TraceError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{path}: trace holds values that are not finite")
    time = data[:, 0]
    if any(not np.array_equal(time, data[:, 2 * i]) for i in range(len(names))):
        raise TraceError(f"{path}: the time columns differ")
    if np.any(np.diff(time) < 0):
        raise TraceError(f"{path}: time runs backwards")
    return {name: (data[:, 2 * i], data[:, 2 * i + 1]) for i, name in enumerate(names)}


def read_values(path, names):
    """name = number lines, as {name: float}; every name must be there."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        key, _, text = line.partition("=")
        try:
            values[key.strip()] = float(text)
        except ValueError:
            raise TraceError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise TraceError(f"{path}: missing {', '.join(missing)}")
    return values


def value_at(trace, when):
    time, value = trace
    if not time[0] <= when <= time[-1]:
        raise TraceError(f"t = {when:.4g} s lies outside the trace ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, value))


def window(trace, start, stop):
    time, value = trace
    if start < time[0] or stop > time[-1] or stop <= start:
        raise TraceError(f"window {start:.4g} to {stop:.4g} s lies outside the trace")
    inside = (time >= start) & (time <= stop)
    return time[inside], value[inside]


def mean(trace, start, stop):
    """Time average, so that uneven time steps weigh as they should."""
    time, value = trace
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    window(trace, start, stop)
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def report(bench, measure, folder=None):
    """Print the figures that measure(folder) returns; exit status 1 on a bad trace."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = measure(folder)
    except TraceError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
