"""Figures of the decision bench: the decision, the output and the power."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from traces import TraceError, mean, read_values, read_wrdata, report, value_at, window  # noqa: E402

SIGNALS = ["outp", "outn", "da", "db", "supply_current", "cmp"]

# DA and DB are read this long after CMP has fallen
SETTLE = 1e-9
EXPECTED = {1: (1, 0), 2: (0, 1), 3: (0, 0), 4: (0, 0), 5: (0, 0)}


def falling_edge(trace, start, level):
    """Time of the first fall through level after start."""
    time, value = window(trace, start, trace[0][-1])
    above = value > level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise TraceError(f"CMP does not fall after {start:.4g} s")
    i = falls[0]
    return float(time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]))


def figures(traces, times):
    period = times["period"]
    supply = times["supply"]
    stimulus = int(round(times["stimulus"]))
    if stimulus not in EXPECTED:
        raise TraceError(f"stimulus {stimulus} has no expected decision")
    chip0 = times["tchip0"]
    decide = times["tdecide"]
    threshold = supply / 2

    # Output just before PI of chip 126 opens, so the comparators' kickback is not in it
    output = value_at(traces["outp"], decide - 0.1e-9) - value_at(traces["outn"], decide - 0.1e-9)

    compare_end = falling_edge(traces["cmp"], decide, threshold)
    sample = compare_end + SETTLE
    da = int(value_at(traces["da"], sample) > threshold)
    db = int(value_at(traces["db"], sample) > threshold)

    # Both latches must read neither through the judged period, and never
    # both high from the supply ramp on, power-up included.
    held_high = 0
    for name in ("da", "db"):
        _, level = window(traces[name], chip0, decide)
        held_high += int(level.max() > threshold)
    both_high = int(np.any((traces["da"][1] > threshold) & (traces["db"][1] > threshold)))

    wrong = int((da, db) != EXPECTED[stimulus] or held_high > 0 or both_high > 0)
    power = -mean(traces["supply_current"], chip0, decide) * supply
    return {
        "wrong": wrong,
        "vout_mv": output * 1e3,
        "da": da,
        "db": db,
        "held_high": held_high,
        "both_high": both_high,
        "compare_end_ns": (compare_end - decide) * 1e9,
        "power_mw": power * 1e3,
    }


def measure(folder):
    traces = read_wrdata(folder / "decision.dat", SIGNALS)
    times = read_values(folder / "decision.times", ["period", "tchip0", "tdecide", "supply", "stimulus"])
    return figures(traces, times)


if __name__ == "__main__":
    sys.exit(report("decision", measure))
