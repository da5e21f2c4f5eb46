"""Trip points of comparators A and B at the core, from the threshold bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from traces import TraceError, read_values, read_wrdata, report, value_at, window  # noqa: E402

SIGNALS = ["outp", "outn", "da", "db", "vthp", "vthn"]
TIMES = ["period", "tstart", "nset", "nramp", "nskip", "supply"]

# The loads are read before the CMP edge starts at 1.15 ns, the latches once
# the second stage has long settled.
READ_AT = 1.0e-9
DECIDED_AT = 12e-9


def sweep(traces, times, first, tested, other, sign):
    """Differential, common mode and latch states at each evaluation of one window."""
    period = times["period"]
    threshold = times["supply"] / 2
    chips = range(first, first + int(round(times["nramp"] - times["nskip"])) + 1)
    starts = [times["tstart"] + chip * period for chip in chips]
    outp = np.array([value_at(traces["outp"], start + READ_AT) for start in starts])
    outn = np.array([value_at(traces["outn"], start + READ_AT) for start in starts])
    tested_high = np.array([value_at(traces[tested], start + DECIDED_AT) > threshold for start in starts])
    other_high = np.array([value_at(traces[other], start + DECIDED_AT) > threshold for start in starts])
    return sign * (outp - outn), (outp + outn) / 2, tested_high, other_high


def trip(difference, common, tested_high, other_high, name):
    """Trip point, its common mode, the step there and the stray decisions."""
    if len(difference) < 2:
        raise TraceError(f"{name}: fewer than two evaluations")
    if np.any(np.diff(difference) <= 0):
        raise TraceError(f"{name}: the differential does not rise through the window")
    if tested_high[0] or not tested_high[-1]:
        raise TraceError(f"{name}: the latch does not go from low to high in the window")
    index = int(np.argmax(tested_high))
    stray = int(np.count_nonzero(~tested_high[index:]) + np.count_nonzero(other_high))
    return {
        "trip": (difference[index - 1] + difference[index]) / 2,
        "cm": (common[index - 1] + common[index]) / 2,
        "step": difference[index] - difference[index - 1],
        "stray": stray,
    }


def figures(traces, times):
    nset = int(round(times["nset"]))
    nramp = int(round(times["nramp"]))
    nskip = int(round(times["nskip"]))
    second = nset + nramp + 1

    # DA ramps OUTP over a set OUTN, then DB ramps OUTN over a set OUTP
    a = trip(*sweep(traces, times, nset + nskip, "da", "db", 1.0), "comparator A")
    b = trip(*sweep(traces, times, second + nset + nskip, "db", "da", -1.0), "comparator B")

    # Kickback over the first evaluation of the first window
    start = times["tstart"] + (nset + nskip) * times["period"]
    kick = 0.0
    for name in ("vthp", "vthn"):
        _, level = window(traces[name], start, start + times["period"])
        kick = max(kick, float(level.max() - level.min()))

    return {
        "trip_a_mv": a["trip"] * 1e3,
        "trip_b_mv": b["trip"] * 1e3,
        "cm_a_mv": a["cm"] * 1e3,
        "cm_b_mv": b["cm"] * 1e3,
        "step_mv": max(a["step"], b["step"]) * 1e3,
        "kickback_ref_mv": kick * 1e3,
        "stray_decisions": a["stray"] + b["stray"],
    }


def measure(folder):
    traces = read_wrdata(folder / "threshold.dat", SIGNALS)
    times = read_values(folder / "threshold.times", TIMES)
    return figures(traces, times)


if __name__ == "__main__":
    sys.exit(report("threshold", measure))
