#!/usr/bin/env python3
"""Figures of the phase generator bench, from the traces that bench/phases.sp writes."""

import math
import os
import pathlib
import sys

import numpy as np

LINES = ("ps", "psb", "pc", "pcb", "pip", "pipb", "pin", "pinb", "pr", "prb", "cmp", "cmpb", "load")
GENERATORS = ("a", "b", "s")
NAMES = ("vdd", "clk_a", "clk_b", "clk_s", "supply_a") + tuple(
    "%s_%s" % (generator, line) for generator in GENERATORS for line in LINES)

# Entry k is chip k of the bench.
CODE = (1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1)
FRAMES = (1, 2, 3, 8, 13)
FIRST, LAST = 2, 14                   # chips judged
CHARGED = (8, 13)                     # frame chips whose load starts charged
OVERRUN_CHECKED = (9, 10, 14, 15)     # chips after an overrun frame
PAIRS = (("ps", "psb"), ("pc", "pcb"), ("pip", "pipb"), ("pin", "pinb"), ("pr", "prb"), ("cmp", "cmpb"))
RESIDUAL_LEAD = 150e-12               # load read this long before PR falls through 90 %
OVERRUN_REACH = 1e-9                  # an overrun PR must end this soon after the rising edge


class MeasureError(Exception):
    pass


# TRACES

def read_traces(folder):
    """Columns of wrdata: time and value for every vector in NAMES."""
    path = pathlib.Path(folder) / "phases.dat"
    times = pathlib.Path(folder) / "phases.times"
    if not path.is_file() or not times.is_file():
        raise MeasureError("missing %s or %s" % (path, times))
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError("unreadable %s: %s" % (path, error))
    if data.shape[1] != 2 * len(NAMES) or data.shape[0] < 100:
        raise MeasureError("%s has %d columns and %d rows, expected %d columns"
                           % (path, data.shape[1], data.shape[0], 2 * len(NAMES)))
    if not np.all(np.isfinite(data)):
        raise MeasureError("%s holds values that are not numbers" % path)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise in %s" % path)
    traces = {name: data[:, 2 * index + 1] for index, name in enumerate(NAMES)}
    tchip = None
    for line in times.read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip() == "tchip":
            tchip = float(value)
    if tchip is None or not tchip > 0:
        raise MeasureError("no chip time in %s" % times)
    return time, traces, tchip


# CROSSINGS AND EDGES

def crossings(time, value, level, rising):
    """Times at which value passes level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def edges(time, value, supply, start, stop):
    """10 to 90 % times of every edge whose 50 % point lies in [start, stop).

    An edge that does not reach 10 % before or 90 % after its 50 % point,
    before the line turns again, is a runt and is returned as infinity.
    """
    low, half, high = 0.1 * supply, 0.5 * supply, 0.9 * supply
    found = []
    for rising in (True, False):
        middles = crossings(time, value, half, rising)
        turns = np.sort(crossings(time, value, half, not rising))
        near = crossings(time, value, low if rising else high, rising)
        far = crossings(time, value, high if rising else low, rising)
        for middle in middles[(middles >= start) & (middles < stop)]:
            before = turns[turns < middle]
            after = turns[turns > middle]
            previous = before[-1] if len(before) else -math.inf
            following = after[0] if len(after) else math.inf
            first = near[(near <= middle) & (near > previous)]
            last = far[(far >= middle) & (far < following)]
            if len(first) and len(last):
                found.append(last[0] - first[-1])
            else:
                found.append(math.inf)
    return found


def pulses(time, high, low, supply):
    """On intervals of a transmission-gate pair.

    A pair is on from the earlier 50 % crossing of its two lines to the
    later one, that is while either line is past half supply.
    """
    drive = np.maximum(high, supply - low)
    half = 0.5 * supply
    ons = crossings(time, drive, half, True)
    offs = crossings(time, drive, half, False)
    result = []
    for on in ons:
        later = offs[offs > on]
        result.append((on, later[0] if len(later) else math.inf))
    return result


def by_chip(intervals, starts):
    """Pulses grouped by the chip in which they start. starts[k] is chip k."""
    chips = {}
    for on, off in intervals:
        k = int(np.searchsorted(starts, on, side="right")) - 1
        if k >= 1:
            chips.setdefault(k, []).append((on, off))
    return chips


# ONE GENERATOR

def measure_generator(time, traces, prefix, clock, supply):
    """Figures of one generator that ran the frame normally."""
    starts = np.concatenate(([math.nan], crossings(time, clock, 0.5 * supply, True)))
    falls = crossings(time, clock, 0.5 * supply, False)
    if len(starts) < LAST + 2:
        raise MeasureError("only %d rising clock edges for generator %s" % (len(starts) - 1, prefix))
    line = {name: traces["%s_%s" % (prefix, name)] for name in LINES}
    chips = {high: by_chip(pulses(time, line[high], line[low], supply), starts) for high, low in PAIRS}
    result = {"failures": 0, "steering_errors": 0, "frame_errors": 0, "sequence_errors": 0,
              "gaps": [], "gap_names": [], "edges": [], "cmp_widths": [], "cmp_falls": [], "pr_widths": [],
              "pi0_widths": [], "residuals": [], "residual_levels": []}

    def one(name, k):
        found = chips[name].get(k, [])
        return found[0] if len(found) == 1 else None

    def integrate(k):
        return one("pip" if CODE[k] else "pin", k)

    for k in range(FIRST, LAST + 1):
        framed = k in FRAMES
        sample, cancel, share = one("ps", k), one("pc", k), integrate(k)
        sample_next, share_before = one("ps", k + 1), integrate(k - 1)
        if None in (sample, cancel, share, sample_next, share_before):
            result["sequence_errors"] += 1
            continue

        # steering: the idle pair must stay off through the share
        idle = "pin" if CODE[k] else "pip"
        window = (time >= share[0]) & (time <= share[1])
        stray = (chips[idle].get(k)
                 or line[idle][window].max() > 0.1 * supply
                 or line[idle + "b"][window].min() < 0.9 * supply)
        result["steering_errors"] += int(bool(stray))

        result["gaps"] += [cancel[0] - sample[1], share[0] - sample[1],
                           sample_next[0] - share[1], sample_next[0] - cancel[1]]
        result["gap_names"] += ["PS-PC", "PS-PI", "PI-PS", "PC-PS"]
        result["sequence_errors"] += int(cancel[1] <= share[1]) + int(share[0] <= cancel[0])

        compare, reset = chips["cmp"].get(k, []), chips["pr"].get(k, [])
        if not framed:
            result["frame_errors"] += int(bool(compare)) + int(bool(reset))
            continue
        if len(compare) != 1 or len(reset) != 1:
            result["frame_errors"] += 1
            continue
        compare, reset = compare[0], reset[0]
        result["gaps"] += [compare[0] - share_before[1], reset[0] - compare[1], share[0] - reset[1]]
        result["gap_names"] += ["PI-CMP", "CMP-PR", "PR-PI"]
        fall = falls[(falls > starts[k]) & (falls < starts[k + 1])]
        if len(fall) != 1:
            raise MeasureError("no falling clock edge in chip %d of generator %s" % (k, prefix))
        result["cmp_widths"].append(compare[1] - compare[0])
        result["cmp_falls"].append(compare[1] - fall[0])
        result["pr_widths"].append(reset[1] - reset[0])
        result["pi0_widths"].append(share[1] - share[0])
        if k in CHARGED:
            ends = crossings(time, line["pr"], 0.9 * supply, False)
            ends = ends[ends > reset[0]]
            start_level = np.interp(reset[0], time, line["load"])
            if not len(ends) or start_level < 0.05:
                result["failures"] += 1
                continue
            level = np.interp(ends[0] - RESIDUAL_LEAD, time, line["load"])
            result["residual_levels"].append(abs(level))
            result["residuals"].append(abs(level) / start_level)

    for name in LINES[:-1]:
        result["edges"] += edges(time, line[name], supply, starts[FIRST], starts[LAST + 1])
    return result


def measure_overrun(time, traces, prefix, clock, supply):
    """Errors of a generator whose PR runs past its frame chip."""
    starts = np.concatenate(([math.nan], crossings(time, clock, 0.5 * supply, True)))
    if len(starts) < max(OVERRUN_CHECKED) + 2:
        raise MeasureError("only %d rising clock edges for generator %s" % (len(starts) - 1, prefix))
    line = {name: traces["%s_%s" % (prefix, name)] for name in LINES}
    chips = {high: by_chip(pulses(time, line[high], line[low], supply), starts) for high, low in PAIRS}
    errors = 0
    for k in CHARGED:
        reset = chips["pr"].get(k, [])
        if len(reset) != 1 or not starts[k + 1] < reset[0][1] < starts[k + 1] + OVERRUN_REACH:
            errors += 1
    for k in OVERRUN_CHECKED:
        share = chips["pip" if CODE[k] else "pin"].get(k, [])
        idle = chips["pin" if CODE[k] else "pip"].get(k, [])
        sample, cancel = chips["ps"].get(k, []), chips["pc"].get(k, [])
        sample_next = chips["ps"].get(k + 1, [])
        if (len(share) != 1 or idle or len(sample) != 1 or len(cancel) != 1 or len(sample_next) != 1
                or chips["cmp"].get(k) or chips["pr"].get(k)):
            errors += 1
            continue
        gaps = [cancel[0][0] - sample[0][1], share[0][0] - sample[0][1],
                sample_next[0][0] - share[0][1], sample_next[0][0] - cancel[0][1]]
        errors += int(min(gaps) < 0)
    return errors


# FIGURES

def figures(time, traces, tchip):
    supply = float(np.max(traces["vdd"]))
    if not 0.9 < supply < 1.5:
        raise MeasureError("supply of %.3f V" % supply)
    results = [measure_generator(time, traces, prefix, traces["clk_" + prefix], supply) for prefix in "ab"]
    overrun = measure_overrun(time, traces, "s", traces["clk_s"], supply)

    def gather(key):
        return [value for result in results for value in result[key]]

    counts = {key: sum(result[key] for result in results)
              for key in ("failures", "steering_errors", "frame_errors", "sequence_errors")}
    lists = {key: gather(key) for key in ("gaps", "edges", "cmp_widths", "cmp_falls", "pr_widths",
                                          "pi0_widths", "residuals", "residual_levels")}
    expected = {"cmp_widths": 2 * 4, "residuals": 2 * len(CHARGED)}
    broken = sum(counts.values()) > 0 or any(len(lists[key]) != n for key, n in expected.items())

    starts = crossings(time, traces["clk_a"], 0.5 * supply, True)
    window = (time >= starts[3]) & (time < starts[13])
    supply_current = -np.trapezoid(traces["supply_a"][window], time[window]) / (time[window][-1] - time[window][0])

    out = {
        "chip_ns": tchip * 1e9,
        "nonoverlap_ns": min(lists["gaps"]) * 1e9 if not broken else -1.0,
        "edge_ps": max(lists["edges"]) * 1e12 if not broken and math.isfinite(max(lists["edges"])) else 1e6,
        "cmp_width_ns": min(lists["cmp_widths"]) * 1e9 if not broken else -1.0,
        "cmp_fall_ns": max(lists["cmp_falls"]) * 1e9 if not broken else 1e6,
        "pr_width_ns": min(lists["pr_widths"]) * 1e9 if not broken else -1.0,
        "pi0_width_ns": min(lists["pi0_widths"]) * 1e9 if not broken else -1.0,
        "reset_residual": max(lists["residuals"]) if not broken else 1.0,
        "reset_residual_uv": max(lists["residual_levels"]) * 1e6 if not broken else 1e6,
        "overrun_errors": overrun,
        "supply_ua": supply_current * 1e6,
    }
    out.update(counts)
    out["missing"] = int(broken)
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, traces, tchip = read_traces(folder)
        out = figures(time, traces, tchip)
    except MeasureError as error:
        print("phases.py: %s" % error, file=sys.stderr)
        return 1
    for name, value in out.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
