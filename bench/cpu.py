"""CPU time of every ngspice run that signoff left under build/signoff, by bench.

Decks print their own ngspice CPU time in run.log, and the model's command
benches print the total of their ngspice runs in command.log.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"^ngspice CPU seconds: ([0-9.eE+-]+)", re.MULTILINE)


def bench_of(log, top):
    """Configuration folder and bench of one run.log, e.g. ('norcel', 'decision')."""
    parts = log.relative_to(top).parts
    return parts[0], parts[-3]


def collect(top):
    seconds = defaultdict(float)
    runs = defaultdict(int)
    missing = defaultdict(int)
    logs = sorted(top.glob("**/run.log")) + sorted(top.glob("**/command.log"))
    for log in logs:
        if len(log.relative_to(top).parts) < 3:
            continue
        key = bench_of(log, top)
        found = ANALYSIS.findall(log.read_text(errors="replace"))
        runs[key] += 1
        if found:
            seconds[key] += sum(float(value) for value in found)
        else:
            missing[key] += 1
    return seconds, runs, missing


def main(argv):
    top = Path(argv[1] if len(argv) > 1 else "build/signoff")
    if not top.is_dir():
        print(f"cpu: {top} does not exist", file=sys.stderr)
        return 1
    seconds, runs, missing = collect(top)
    if not runs:
        print(f"cpu: no run.log under {top}", file=sys.stderr)
        return 1
    total = sum(seconds.values())
    print(f"{'configuration':<24} {'bench':<16} {'runs':>5} {'CPU min':>8} {'share':>6}")
    for key in sorted(seconds.keys() | runs.keys(), key=lambda k: -seconds[k]):
        share = 100 * seconds[key] / total if total else 0.0
        note = f"  ({missing[key]} runs printed no CPU time)" if missing[key] else ""
        print(f"{key[0]:<24} {key[1]:<16} {runs[key]:>5} {seconds[key] / 60:>8.2f} {share:>5.1f}%{note}")
    print(f"ngspice runs under build/signoff: {total / 60:.2f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
