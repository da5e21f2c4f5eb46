"""Command bench of the model against one whole-circuit period at 100 mV in phase."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import blocks  # noqa: E402
import correlator  # noqa: E402
from bench import AMPLITUDE, environment  # noqa: E402
from traces import TraceError  # noqa: E402
import decision  # noqa: E402

ROOT = blocks.ROOT

# The sequencer's compiled bench, linked into the run folder
STIMULUS = "stimulus.vvp"

# The row allows 10 %, so the period runs with coarser time steps than the
# decision bench: at tt the trapezoidal rule with xtrtol = 5 moved the output
# by -0.18 % against gear with xtrtol = 2 and took 46 % fewer Newton
# iterations (doc/simulation.rst). Each key, a line of decision.sp, is
# replaced by its lines.
COARSER = "* Coarser steps than the decision bench, which the agreement bench sets"
AGREEMENT_STEPS = {
    ".tran 0.2n {tstop} 0 2n uic": [COARSER, ".option method=trap", ".tran 0.2n {tstop} 0 2n uic"],
    "set xtrtol=2": [COARSER, "set xtrtol=5"],
}


def local_paths(text):
    """Deck text with the sequencer's compiled bench in the run folder.

    ngspice lowercases the deck, quoted strings too, so an absolute path with
    capitals would not open; the run folder holds a link named in lowercase.
    """
    text = text.replace("$ROOT/build/stimulus.vvp", STIMULUS)
    if "$ROOT" in text:
        raise blocks.BlockError("bench/decision.sp names a file under $ROOT that the agreement bench does not link")
    return text


def link_stimulus(folder):
    """Links build/stimulus.vvp into the run folder under its lowercase name."""
    source = ROOT / "build" / "stimulus.vvp"
    if not source.exists():
        raise blocks.BlockError(f"missing {source} (make rtl)")
    link = Path(folder) / STIMULUS
    link.unlink(missing_ok=True)
    link.symlink_to(source)


def whole_circuit_deck():
    """bench/decision.sp at stimulus 1, on the run's netlist in place of the schematic."""
    text = (ROOT / "bench" / "decision.sp").read_text()
    wrapper = [line for line in (ROOT / "circuit" / "norcel.sp").read_text().splitlines() if not line.startswith(".include")]
    lines, replaced = [], set()
    for line in text.splitlines()[1:]:
        if line.strip() == ".include circuit/norcel.sp":
            lines += wrapper
            continue
        match = re.fullmatch(r"\.include (bench/\S+)", line.strip())
        if match:
            # Included inline, since signoff fills in $ROOT in decks only
            lines += local_paths((ROOT / match.group(1)).read_text()).splitlines()
            continue
        if line.strip() in AGREEMENT_STEPS:
            lines += AGREEMENT_STEPS[line.strip()]
            replaced.add(line.strip())
            continue
        lines.append(local_paths(line))
    body = "\n".join(lines) + "\n"
    if "XDUT" not in body or "wrdata decision.dat" not in body or replaced != set(AGREEMENT_STEPS):
        raise blocks.BlockError("bench/decision.sp no longer has the lines that the agreement bench reads")
    return body


def main():
    try:
        env, _ = environment()
        folder = Path(env["SIGNOFF_DIR"]) / "agreement"
        # The output needs no comparator, so the trip searches are left out
        params, details = blocks.measure(
            folder / "blocks", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"], comparators=False
        )
        runner = blocks.Runner(folder / "circuit", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"])
        link_stimulus(runner.folder)
        runner.run("decision", whole_circuit_deck(), params=f".param amplitude={AMPLITUDE}\n")
        circuit = decision.measure(runner.folder)
    except (blocks.BlockError, TraceError, OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    outp, outn = correlator.in_phase(params, AMPLITUDE)
    model_mv = (outp - outn) * 1e3
    circuit_mv = circuit["vout_mv"]
    error = 100.0 * (model_mv - circuit_mv) / circuit_mv
    print(f"ngspice CPU seconds: {details['cpu_seconds'] + runner.cpu:.2f}")
    print(f"model_mv = {model_mv:.6g}")
    print(f"circuit_mv = {circuit_mv:.6g}")
    print(f"signed_error_pct = {error:.6g}")
    print(f"error_pct = {abs(error):.6g}")
    print(f"circuit_wrong = {circuit['wrong']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
