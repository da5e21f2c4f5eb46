import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from traces import TraceError, read_wrdata  # noqa: E402

TRACE_NAME = "startup_trace.txt"

DESIGN_IB = 10e-6
RAMP_END = 10e-6
CHECK_AT = RAMP_END + 5e-6          # the row compares IB here with its final value
FINAL_WINDOW = 1e-6                 # final values are means over the last microsecond
LEAST_SPAN = CHECK_AT + 10e-6
IB_LOW = 0.5 * DESIGN_IB
IB_HIGH = 2.0 * DESIGN_IB
BRANCH_LIMIT_PCT = 1.0
FAILED_PCT = 100.0


def read_trace(path):
    """Time, IB and start-up branch current from the bench's wrdata file."""
    traces = read_wrdata(path, ["ib", "branch"])
    time, ib = traces["ib"]
    branch = traces["branch"][1]
    if len(time) < 10:
        raise TraceError(f"{path}: only {len(time)} time points")
    if time[0] > 0 or time[-1] < LEAST_SPAN:
        raise TraceError(f"{path}: trace covers {time[0]:g} to {time[-1]:g} s, "
                         f"expected 0 to at least {LEAST_SPAN:g} s")
    return time, ib, branch


def final_mean(time, value):
    window = time >= time[-1] - FINAL_WINDOW
    return float(np.mean(value[window]))


def figures(time, ib, branch):
    """settle_error_pct, ib_final_ua and startup_branch_pct.

    The error is forced to 100 when the final IB lies outside half to twice
    its design value or the start-up branch still carries more than 1 % of
    IB, so a loop that never starts or never lets go cannot pass.
    """
    ib_final = final_mean(time, ib)
    ib_check = float(np.interp(CHECK_AT, time, ib))
    branch_final = abs(final_mean(time, branch))

    running = IB_LOW <= ib_final <= IB_HIGH
    if ib_final > 0:
        branch_pct = 100.0 * branch_final / ib_final
    else:
        branch_pct = FAILED_PCT
    if running and branch_pct <= BRANCH_LIMIT_PCT:
        error_pct = 100.0 * abs(ib_check - ib_final) / ib_final
    else:
        error_pct = FAILED_PCT
    return {
        "settle_error_pct": error_pct,
        "ib_final_ua": ib_final * 1e6,
        "startup_branch_pct": branch_pct,
    }


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / TRACE_NAME
    else:
        print("startup: give a trace file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(*read_trace(path))
    except TraceError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
