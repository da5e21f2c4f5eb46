import sys
from collections import defaultdict

NETS = ["outp", "outn", "xcorr_pa", "xcorr_pb", "xcorr_sfp", "xcorr_sfn"]
STEERING = {"PIP": "PIP side", "PIPB": "PIP side", "PIN": "PIN side", "PINB": "PIN side"}


def read(path):
    pairs = defaultdict(float)
    for line in open(path):
        fields = line.split()
        if len(fields) >= 4 and fields[0].startswith("C"):
            value = float(fields[3]) * 1e15
            pairs[fields[1], fields[2]] += value
            pairs[fields[2], fields[1]] += value
    return pairs


def main(path):
    pairs = read(path)
    total = defaultdict(float)
    for (a, _), value in pairs.items():
        total[a] += value
    print(f"# wiring capacitance in fF, from {path}")
    for net in NETS:
        print(f"{net}_total = {total[net]:.3f}")
    sides = defaultdict(float)
    for net, side in STEERING.items():
        value = pairs["xcorr_pa", net]
        sides[side] += value
        print(f"xcorr_pa_to_{net} = {value:.4f}")
    for side, value in sides.items():
        print(f"{side.replace(' ', '_')} = {value:.4f}")
    print(f"side_difference = {sides['PIP side'] - sides['PIN side']:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/core.spice")
