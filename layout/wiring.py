import sys
from collections import defaultdict
from pathlib import Path

NETS = ["outp", "outn", "xcorr_pa", "xcorr_pb", "xcorr_sfp", "xcorr_sfn"]
STEERING = {"PIP": "PIP side", "PIPB": "PIP side", "PIN": "PIN side", "PINB": "PIN side"}


class WiringError(RuntimeError):
    pass


def read(path):
    """Capacitance between each pair of nets in fF, both ways round."""
    pairs = defaultdict(float)
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        try:
            value = float(fields[3]) * 1e15
        except (IndexError, ValueError):
            raise WiringError(f"{path}:{number}: unreadable capacitor: {line.strip()}") from None
        pairs[fields[1], fields[2]] += value
        pairs[fields[2], fields[1]] += value
    if not pairs:
        raise WiringError(f"{path}: no capacitor")
    return pairs


def figures(pairs):
    total = defaultdict(float)
    for (net, _), value in pairs.items():
        total[net] += value
    missing = [net for net in NETS if net not in total]
    missing += [f"xcorr_pa to {line}" for line in STEERING if ("xcorr_pa", line) not in pairs]
    if missing:
        raise WiringError(f"no capacitance on {', '.join(missing)}")

    result = {f"{net}_total": total[net] for net in NETS}
    sides = defaultdict(float)
    for line, side in STEERING.items():
        result[f"xcorr_pa_to_{line}"] = pairs["xcorr_pa", line]
        sides[side] += pairs["xcorr_pa", line]
    for side, value in sides.items():
        result[side.replace(" ", "_")] = value
    result["side_difference"] = sides["PIP side"] - sides["PIN side"]
    return result


def main(path):
    result = figures(read(path))
    print(f"# wiring capacitance in fF, from {path}")
    for name, value in result.items():
        digits = 3 if name.endswith("_total") else 4
        print(f"{name} = {value:.{digits}f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/core.spice")
    except (OSError, WiringError) as error:
        sys.exit(f"wiring: {error}")
