"""Figures of the linearity bench: the output of each period against its fit."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from traces import TraceError, read_values, read_wrdata, report, value_at  # noqa: E402

CODE_LENGTH = 127
PERIODS = 4


def deviation(amplitudes, outputs):
    """Largest distance of a point from the least-squares line, in % of the line there."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(amplitudes) < 3 or len(amplitudes) != len(outputs):
        raise TraceError("a line fit needs at least three points")
    slope, intercept = np.polyfit(amplitudes, outputs, 1)
    line = slope * amplitudes + intercept
    if np.any(np.abs(line) < 1e-12):
        raise TraceError("the fitted line passes through zero at a measured point")
    return float(np.max(np.abs(outputs - line) / np.abs(line)) * 100)


def figures(traces, times):
    period = times["period"]
    amplitudes = [times[f"amplitude_{i}"] for i in range(1, PERIODS + 1)]
    outputs = []
    for i in range(PERIODS):
        end = times["tchip0"] + (i + 1) * CODE_LENGTH * period - 0.1e-9
        outputs.append(value_at(traces["outp"], end) - value_at(traces["outn"], end))
    results = {"deviation_pct": deviation(amplitudes, outputs)}
    for i, output in enumerate(outputs, start=1):
        results[f"vout_{i}_mv"] = output * 1e3
    return results


def measure(folder):
    names = ["period", "tchip0", "supply"] + [f"amplitude_{i}" for i in range(1, PERIODS + 1)]
    traces = read_wrdata(folder / "linearity.dat", ["outp", "outn"])
    return figures(traces, read_values(folder / "linearity.times", names))


if __name__ == "__main__":
    sys.exit(report("linearity", measure))
