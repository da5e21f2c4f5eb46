import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import sequence  # noqa: E402

SEQUENCE = ROOT / "tests" / "cases" / "sequence.txt"
RTL = [ROOT / "rtl" / "sequencer.sv"]
BENCHES = {"sequencer_tb": "failures", "sequencer_reset_tb": "unknown_outputs"}

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"\d+")


class LogicError(Exception):
    pass


# LOG PARSING
def read_figure(log, name):
    """The count printed as 'name = N', which must appear exactly once."""
    values = []
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if not values:
        raise LogicError(f"no '{name} = N' line in the log")
    if len(values) > 1:
        raise LogicError(f"{len(values)} '{name}' lines in the log")
    if not COUNT.fullmatch(values[0]):
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def bench_figure(log, name):
    """The bench's figure, refused when the bench compared nothing."""
    if read_figure(log, "checks") == 0:
        raise LogicError("the bench made no comparison")
    return read_figure(log, name)


# SEQUENCE FILE
def check_sequence(path=SEQUENCE):
    if not path.exists() or path.read_text() != sequence.sequence_table():
        raise LogicError(f"{path} is stale: run model/sequence.py --write {path.relative_to(ROOT)}")


# SIMULATION
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"missing tool: {name}")
    return path


def simulate(bench, folder):
    image = folder / f"{bench}.vvp"
    sources = [*RTL, ROOT / "bench" / f"{bench}.sv"]
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {bench}:\n{compiled.stdout}{compiled.stderr}")

    run = subprocess.run([tool("vvp"), "-n", str(image), f"+sequence={SEQUENCE}"],
                         capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    (folder / f"{bench}.log").write_text(log)
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode} on {bench}:\n{log}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        check_sequence()
        figures = {name: bench_figure(simulate(bench, folder), name) for bench, name in BENCHES.items()}
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
