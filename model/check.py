"""Model against the whole circuit at zero input and the decision bench's three offsets."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import correlator  # noqa: E402
from window import m_sequence  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
STIMULI = [3, 4, 5]
AMPLITUDE = 0.1
TOLERANCE_MV = 0.1
START = ".. model-check table start"
END = ".. model-check table end"


class CheckError(RuntimeError):
    pass


def offset_table(path):
    """offset_3 to offset_5 of bench/offsets.inc."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"missing {path}")
    found = dict(re.findall(r"offset_(\d)=(\d+)", path.read_text()))
    missing = [s for s in STIMULI if str(s) not in found]
    if missing:
        raise CheckError(f"{path}: no offset for stimulus {', '.join(map(str, missing))}")
    return {s: int(found[str(s)]) for s in STIMULI}


def case_name(name):
    """Corner and swept values of a decision run folder, e.g. ss_cold_amplitude_0.0_stimulus_3.0."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            tokens = name[len(corner) + 1 :].split("_") if name != corner else []
            if len(tokens) % 2:
                raise CheckError(f"unreadable run folder {name}")
            values = {}
            for key, text in zip(tokens[::2], tokens[1::2]):
                try:
                    values[key] = float(text)
                except ValueError:
                    raise CheckError(f"unreadable run folder {name}") from None
            return corner, values
    return None, None


def circuit_outputs(folders):
    """vout_mv of every decision run, keyed by (corner, case); case 0 is zero input."""
    outputs = {}
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise CheckError(f"missing {folder}")
        for run in sorted(folder.iterdir()):
            corner, values = case_name(run.name)
            if corner is None or values.get("mchips", 64) != 64:
                continue
            log = run / "post.log"
            if not log.exists():
                raise CheckError(f"{run}: no post.log, the run did not finish")
            match = re.search(r"^vout_mv = (\S+)$", log.read_text(), re.M)
            if not match:
                raise CheckError(f"{log}: no vout_mv")
            amplitude = values.get("amplitude", AMPLITUDE)
            stimulus = int(values.get("stimulus", 1))
            if amplitude == 0:
                key = (corner, 0)
            elif amplitude == AMPLITUDE and stimulus in STIMULI:
                key = (corner, stimulus)
            else:
                continue
            outputs[key] = float(match.group(1))
    return outputs


def model_outputs(params, offsets, code=None):
    """Zero-input output and the output at each stimulus's offset, in mV."""
    code = m_sequence() if code is None else code
    zero_p, zero_n = correlator.period(params, code, np.zeros((1, len(code))))
    results = {0: float(zero_p[0] - zero_n[0]) * 1e3}
    for stimulus, offset in offsets.items():
        outp, outn = correlator.period(params, code, AMPLITUDE * correlator.streams(code, [offset]))
        results[stimulus] = float(outp[0] - outn[0]) * 1e3
    return results


def compare(circuit, models, offsets):
    """Rows of corner, case, circuit, model and difference; every case must be there."""
    rows = []
    for corner in CORNERS:
        if corner not in models:
            raise CheckError(f"no model parameters at {corner}")
        for case in [0] + STIMULI:
            if (corner, case) not in circuit:
                raise CheckError(f"no decision run at {corner}, {'zero input' if case == 0 else f'stimulus {case}'}")
            label = "zero input" if case == 0 else f"offset {offsets[case]}"
            model = models[corner][case]
            rows.append((corner, label, circuit[(corner, case)], model, model - circuit[(corner, case)]))
    return rows


def table(rows):
    widths = [9, 12, 12, 10, 12]
    rule = " ".join("=" * w for w in widths)
    head = ["Corner", "Case", "Circuit", "Model", "Difference"]
    lines = [rule, " ".join(h.ljust(w) for h, w in zip(head, widths)).rstrip(), rule]
    for corner, label, circuit, model, difference in rows:
        cells = [corner, label, f"{circuit:+.3f}", f"{model:+.3f}", f"{difference:+.3f}"]
        lines.append(" ".join(c.ljust(w) for c, w in zip(cells, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def write_into(document, text):
    document = Path(document)
    content = document.read_text()
    if START not in content or END not in content:
        raise CheckError(f"{document}: no {START!r} and {END!r} lines")
    before, rest = content.split(START, 1)
    _, after = rest.split(END, 1)
    document.write_text(f"{before}{START}\n\n{text}\n\n{END}{after}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--decision", type=Path, nargs="+", required=True, help="spec/decision folders of signoff sim")
    parser.add_argument("--model", type=Path, required=True, help="spec/model folder of signoff sim")
    parser.add_argument("--offsets", type=Path, default=Path("bench/offsets.inc"))
    parser.add_argument("--write", type=Path, help="put the table into this document")
    args = parser.parse_args(argv)
    try:
        offsets = offset_table(args.offsets)
        circuit = circuit_outputs(args.decision)
        models = {}
        for corner in CORNERS:
            path = args.model / corner / "model" / "parameters.json"
            if path.exists():
                models[corner] = model_outputs(correlator.Parameters.from_json(path.read_text()), offsets)
        rows = compare(circuit, models, offsets)
    except (CheckError, OSError, ValueError) as error:
        print(f"model-check: {error}", file=sys.stderr)
        return 1
    text = table(rows)
    print(text)
    if args.write:
        write_into(args.write, text)
    worst = max(abs(row[4]) for row in rows)
    print(f"largest difference {worst:.3f} mV, limit {TOLERANCE_MV} mV")
    return 0 if worst <= TOLERANCE_MV else 1


if __name__ == "__main__":
    sys.exit(main())
