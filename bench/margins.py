"""Mean and sigma of the mismatch runs of make margins."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from traces import TraceError  # noqa: E402

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SEARCH_FAILED = 999.0               # what the comparator benches print when no trip is found
CORNERS = ["tt", "ss_cold", "ff_hot"]

# bench, figure, label
QUANTITIES = [
    ("offset", "offset_mv", "comparator offset (mV)"),
    ("followers", "follower_offset_mv", "follower offset (mV)"),
    ("bias", "ib_ua", "IB (uA)"),
]

# A follower offset reaches every share of both loads. After 64 shares on
# C_L+ and 63 on C_L- only a^63 (1 - a) of it is left in the difference.
RATIO = 200 / 201
SURVIVING_SHARE = RATIO**63 * (1 - RATIO)


def figure_of(log, name):
    """The last value printed as 'name = number' in a run log."""
    if not log.is_file():
        raise TraceError(f"{log}: no such log")
    value = None
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            try:
                value = float(match.group(2))
            except ValueError:
                raise TraceError(f"{log}: {line.strip()!r} is not a number") from None
    if value is None:
        raise TraceError(f"{log}: {name} was not printed")
    if not math.isfinite(value) or value == SEARCH_FAILED:
        raise TraceError(f"{log}: {name} = {value:g} is not a measurement")
    return value


def sample_values(folder, corner, name, count):
    runs = sorted(folder.glob(f"{corner}_sample_*"))
    if len(runs) != count:
        raise TraceError(f"{folder}: {len(runs)} samples at {corner}, expected {count}")
    return np.array([figure_of(run / "run.log", name) for run in runs])


def statistics(values):
    return {
        "mean": float(np.mean(values)),
        "sigma": float(np.std(values, ddof=1)),
        "least": float(np.min(values)),
        "greatest": float(np.max(values)),
    }


def decision_sigma(comparator_sigma, follower_sigma):
    """Sigma of a decision: comparator offset and the follower's share of the output."""
    return math.hypot(comparator_sigma, SURVIVING_SHARE * follower_sigma)


def summary(root, count, corners=CORNERS):
    table = {}
    for bench, name, _ in QUANTITIES:
        folder = root / f"margins.sim.{bench}" / "spec" / bench
        for corner in corners:
            table[bench, corner] = statistics(sample_values(folder, corner, name, count))
    for corner in corners:
        table["decision", corner] = decision_sigma(table["offset", corner]["sigma"],
                                                   table["followers", corner]["sigma"])
    return table


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff", type=Path)
    parser.add_argument("--samples", type=int, default=30)
    arguments = parser.parse_args(argv[1:])
    try:
        table = summary(arguments.root, arguments.samples)
    except TraceError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    print(f"{'quantity':24} {'corner':8} {'mean':>9} {'sigma':>8} {'least':>9} {'greatest':>9}")
    for bench, _, label in QUANTITIES:
        for corner in CORNERS:
            row = table[bench, corner]
            print(f"{label:24} {corner:8} {row['mean']:9.4f} {row['sigma']:8.4f} "
                  f"{row['least']:9.4f} {row['greatest']:9.4f}")
    for corner in CORNERS:
        print(f"decision sigma (mV)      {corner:8} {table['decision', corner]:9.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
