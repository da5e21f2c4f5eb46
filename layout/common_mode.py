import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from decision import SIGNALS  # noqa: E402
from traces import read_values, read_wrdata, value_at  # noqa: E402


def measure(folder):
    traces = read_wrdata(folder / "decision.dat", SIGNALS)
    decide = read_values(folder / "decision.times", ["tdecide"])["tdecide"] - 0.1e-9
    outp, outn = value_at(traces["outp"], decide), value_at(traces["outn"], decide)
    return 500 * (outp + outn), 1000 * (outp - outn)


if __name__ == "__main__":
    print("# loads just before the decision, in mV, from each decision run folder")
    for folder in map(Path, sys.argv[1:]):
        common, difference = measure(folder)
        print(f"{folder.name}: common_mode_mv = {common:.2f}, vout_mv = {difference:.2f}")
