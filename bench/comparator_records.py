"""Comparator A cut from the extracted core: offset, threshold and decision times."""

import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# Comparator A's ports as the core names them, in the comparator's order
PORTS = {"VDD": "VDD", "VSS": "VSS", "outp": "INP", "outn": "INN", "VTHP": "REFP", "VTHN": "REFN",
         "CMP": "CMP", "CMPB": "CMPB", "DA": "Q"}
PREFIX = "xcmpa_"

# Reference levels of the comparator bench
COMMON = 0.036
VTH = 0.024

# Timing
# CMP stays high for 7 ns, the CLK-high half of a chip at 64 Mchip/s, so a
# slow decision still shows. The search updates its input after CMP falls.
PERIOD = 16e-9
FIRST = 20e-9
CMP_START = 0.5e-9
CMP_WIDTH = 7e-9
EDGE = 0.1e-9
UPDATE = 9e-9
CYCLES = 10
STEP = 8e-3
OVERDRIVES = (1e-3, 5e-3)

FIGURES = ["offset_mv", "threshold_mv", "decision_1mv_ns", "decision_5mv_ns",
           "decision_1mv_rise_ns", "decision_1mv_fall_ns", "decision_5mv_rise_ns", "decision_5mv_fall_ns"]
NO_DECISION = 999.0


class RecordError(RuntimeError):
    pass


# CUT

def cut(netlist_text):
    """Comparator A as a subcircuit of its own, from the flat extracted core.

    Devices with a node inside comparator A, or on DA, are kept. A parasitic
    capacitor from such a node keeps its other end when that is a port of
    comparator A and is lumped to VSS otherwise. Capacitors between two ports
    are wiring that the core shares, so they are left out.
    """
    own = lambda node: node.startswith(PREFIX) or node == "DA"  # noqa: E731
    devices, capacitors = [], []
    body = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            body = True
            continue
        if fields[0].lower() == ".ends":
            break
        if not body:
            continue
        if fields[0][0] in "Xx":
            model = next((f for f in fields if f.startswith("sg13_lv_")), None)
            if model is None:
                continue
            nodes = fields[1:fields.index(model)]
            if any(own(node) for node in nodes):
                devices.append([fields[0]] + [rename(n) for n in nodes] + fields[fields.index(model):])
        elif fields[0][0] in "Cc":
            if len(fields) < 4:
                raise RecordError(f"unreadable capacitor: {line!r}")
            a, b = fields[1], fields[2]
            if not (own(a) or own(b)):
                continue
            ends = [rename(n) if own(n) or n in PORTS else "VSS" for n in (a, b)]
            if ends[0] == ends[1]:
                continue
            capacitors.append([fields[0]] + ends + [fields[3]])
    kinds = {}
    for device in devices:
        model = next(f for f in device if f.startswith("sg13_lv_"))
        kinds[model] = kinds.get(model, 0) + 1
    if kinds.get("sg13_lv_nmos", 0) < 10 or kinds.get("sg13_lv_pmos", 0) < 10:
        raise RecordError(f"comparator A not found in the netlist ({kinds})")
    lines = [".subckt comparator_a " + " ".join(PORTS.values())]
    lines += [" ".join(d) for d in devices]
    lines += [" ".join(c) for c in capacitors]
    lines.append(".ends comparator_a")
    return "\n".join(lines) + "\n", len(devices), len(capacitors)


def rename(node):
    return PORTS.get(node, node)


# DECKS

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def clocks(cycles):
    """CMP and CMPB with one evaluation in each cycle."""
    return (
        f"VCMP cmp_s 0 pulse(0 {{vdd}} {FIRST + CMP_START:.6e} {EDGE} {EDGE} {CMP_WIDTH - EDGE:.6e} {PERIOD:.6e} {cycles})\n"
        f"VCMPB cmpb_s 0 pulse({{vdd}} 0 {FIRST + CMP_START:.6e} {EDGE} {EDGE} {CMP_WIDTH - EDGE:.6e} {PERIOD:.6e} {cycles})\n"
        "RCMP cmp_s cmp 50\nRCMPB cmpb_s cmpb 50\n"
    )


def fixture(reference):
    """Supply, loads, references and the comparator under test."""
    refp, refn = COMMON + reference / 2, COMMON - reference / 2
    return (
        "VDD vdd 0 pwl(0 0 1n {vdd})\n"
        # Inputs: the 10 pF loads, driven through 10 ohm so a step settles
        # within the cycle
        "RINP inp_s inp 10\nRINN inn_s inn 10\n"
        "XCLP inp 0 cap_cmim w=81.6u l=81.6u\nXCLN inn 0 cap_cmim w=81.6u l=81.6u\n"
        # References as in the core: 1 kOhm onto two 1 pF units each
        f"VREFP refp_s 0 {refp:.6g}\nVREFN refn_s 0 {refn:.6g}\n"
        "RREFP refp_s refp 1k\nRREFN refn_s refn 1k\n"
        "XDRP1 refp 0 cap_cmim w=25.8u l=25.8u\nXDRP2 refp 0 cap_cmim w=25.8u l=25.8u\n"
        "XDRN1 refn 0 cap_cmim w=25.8u l=25.8u\nXDRN2 refn 0 cap_cmim w=25.8u l=25.8u\n"
        "XDUT vdd 0 inp inn refp refn cmp cmpb q comparator_a\n"
        # Output: 20 fF of wire and an inverter
        "XCQ q 0 cap_cmim w=3.6u l=3.6u\n"
        "XMLP qb q vdd vdd sg13_lv_pmos w=2u l=0.13u\nXMLN qb q 0 0 sg13_lv_nmos w=1u l=0.13u\n"
    )


def search_deck(reference, start):
    """Successive approximation of the trip point of INP - INN.

    A 1 F integrator holds the input difference. After each evaluation it
    steps down if Q is high and up if Q is low, by half the last step.
    """
    rate = [(0.0, 0.0)]
    for cycle in range(CYCLES):
        begin = FIRST + cycle * PERIOD + UPDATE
        value = STEP * 0.5**cycle / (2e-9 - EDGE)
        rate += [(begin, 0.0), (begin + EDGE, value), (begin + 2e-9 - EDGE, value), (begin + 2e-9, 0.0)]
    stop = FIRST + CYCLES * PERIOD
    return (
        "Comparator A trip search\n"
        + fixture(reference)
        + clocks(CYCLES)
        + f"VRATE rate 0 {pwl(rate)}\n"
        + "CSEARCH search 0 1\nRSEARCH search 0 1e15\n"
        + f".ic v(search)={start:.6g}\n"
        + "BSEARCH 0 search I = v(rate)*(1 - 2*v(q)/{vdd})\n"
        + f"BINP inp_s 0 V = {COMMON:.6g} + v(search)/2\n"
        + f"BINN inn_s 0 V = {COMMON:.6g} - v(search)/2\n"
        + f".tran 0.1n {stop:.6e}\n"
        + ".save v(search) v(q)\n"
        + ".control\nrun\n"
        + f"meas tran trip find v(search) at={stop - 1e-9:.6e}\n"
        + 'echo "trip = $&trip" > search.values\n'
        + ".endc\n.end\n"
    )


def delay_deck(trip, reference, vdd):
    """Evaluations at trip - od, trip + od, trip - od for each overdrive.

    The input steps after CMP falls, so the rising decision is the second
    evaluation of each group and the falling one the third.
    """
    levels = []
    for overdrive in OVERDRIVES:
        levels += [trip - overdrive, trip + overdrive, trip - overdrive]
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        change = FIRST + (index - 1) * PERIOD + UPDATE
        points += [(change, points[-1][1]), (change + EDGE, level)]
    cycles = len(levels)
    stop = FIRST + cycles * PERIOD
    difference = pwl(points)
    lines = [
        "Comparator A decision time",
        fixture(reference) + clocks(cycles).rstrip(),
        f"VDIFF difference 0 {difference}",
        f"BINP inp_s 0 V = {COMMON:.6g} + v(difference)/2",
        f"BINN inn_s 0 V = {COMMON:.6g} - v(difference)/2",
        f".tran 0.05n {stop:.6e}",
        ".save v(cmp) v(q)",
        ".control",
        "run",
        f"let half = {{half}}",
    ]
    for group, overdrive in enumerate(OVERDRIVES):
        label = f"{round(overdrive * 1e3)}mv"
        for edge, index in (("rise", 3 * group + 1), ("fall", 3 * group + 2)):
            start = FIRST + index * PERIOD
            end = start + PERIOD - 1e-9
            name = f"{edge}_{label}"
            lines += [
                f"meas tran before_{name} find v(q) at={start:.6e}",
                f"meas tran after_{name} find v(q) at={end:.6e}",
                f"let {name} = {NO_DECISION * 1e-9}",
                f"if (before_{name} {'<' if edge == 'rise' else '>'} half) & (after_{name} {'>' if edge == 'rise' else '<'} half)",
                f"  meas tran t_{name} trig v(cmp) val=$&half rise=1 td={start:.6e} "
                f"targ v(q) val=$&half {edge}=1 td={start:.6e}",
                f"  let {name} = t_{name}",
                "end",
                f'echo "{name} = $&{name}" >> delay.values',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines).replace("{half}", f"{vdd / 2:.6g}") + "\n"


# RUNS

class Runner:
    def __init__(self, folder, header, vdd):
        self.folder, self.header, self.vdd = Path(folder), Path(header), float(vdd)
        if not self.header.exists():
            raise RecordError(f"missing {self.header}")
        init = KIT / ".spiceinit"
        if not init.exists():
            raise RecordError(f"missing {init}")
        self.folder.mkdir(parents=True, exist_ok=True)
        text = init.read_text().replace("$PDK_ROOT/$PDK", str(KIT.parent.parent))
        (self.folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
        self.cpu = 0.0

    def run(self, name, deck, values):
        path = self.folder / f"{name}.sp"
        title, body = deck.split("\n", 1)
        path.write_text(f"{title}\n.include {self.header}\n.include comparator_a.spice\n"
                        f".param vdd={self.vdd}\n{body}")
        output = self.folder / values
        if output.exists():
            output.unlink()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True,
                                text=True, timeout=900)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        errors = [line for line in log.splitlines() if line.startswith("Error") or "Unable to open" in line]
        if result.returncode != 0 or errors:
            raise RecordError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(errors[:3])}")
        return read_values(output)


def read_values(path):
    if not path.exists():
        raise RecordError(f"missing {path.name}")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise RecordError(f"{path.name}: unreadable line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path.name}: {match.group(1)} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path.name}: {match.group(1)} is not finite")
        values[match.group(1)] = value
    return values


def trip(runner, reference, start, name):
    found = runner.run(name, search_deck(reference, start), "search.values")
    if "trip" not in found:
        raise RecordError(f"{name}: no trip")
    reach = 2 * STEP * (1 - 0.5**CYCLES)
    if abs(found["trip"] - start) >= reach - 2 * STEP * 0.5**CYCLES:
        raise RecordError(f"{name}: the search ran out of range at {found['trip'] * 1e3:.2f} mV")
    return found["trip"]


def figures(runner):
    offset = trip(runner, 0.0, 0.0, "offset")
    threshold = trip(runner, VTH, VTH + offset, "threshold")
    delays = runner.run("delay", delay_deck(threshold, VTH, runner.vdd), "delay.values")
    result = {"offset_mv": offset * 1e3, "threshold_mv": threshold * 1e3}
    for overdrive in OVERDRIVES:
        label = f"{round(overdrive * 1e3)}mv"
        for edge in ("rise", "fall"):
            name = f"{edge}_{label}"
            if name not in delays:
                raise RecordError(f"delay: no {name}")
            result[f"decision_{label}_{edge}_ns"] = delays[name] * 1e9
        result[f"decision_{label}_ns"] = max(result[f"decision_{label}_rise_ns"], result[f"decision_{label}_fall_ns"])
    return result


def measure():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RecordError(f"not run by signoff: no {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"]) / "comparator"
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.exists():
        raise RecordError(f"missing {netlist}")
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_VDD"])
    text, devices, capacitors = cut(netlist.read_text())
    (folder / "comparator_a.spice").write_text(text)
    result = figures(runner)
    print(f"comparator A: {devices} devices, {capacitors} capacitors")
    print(f"ngspice CPU seconds: {runner.cpu:.2f}")
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return result


# SUMMARY

RUN = re.compile(r"(?P<corner>.+?)(?:_follow_(?P<follow>[^_]+))?(?:_ramp_(?P<ramp>[^_]+))?"
                 r"(?:_sample_(?P<sample>\d+))?")
POWERUP = ["da_peak_pct", "db_peak_pct"]


def read_run(path, names):
    """Figures printed as 'name = value' into one run's log."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {match.group(1)} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return values


def collect(folder, bench, log, names):
    """{(corner, ramp, CMP): [figures of each run]} from a signoff sim folder."""
    runs = sorted(Path(folder).glob(f"spec/{bench}/*/{log}"))
    if not runs:
        raise RecordError(f"no {bench} runs under {folder}")
    found = {}
    for path in runs:
        match = RUN.fullmatch(path.parent.name)
        key = (match.group("corner"), match.group("ramp") or "", cmp_mode(match.group("follow")))
        found.setdefault(key, []).append(read_run(path, names))
    return found


def cmp_mode(follow):
    """CMP of a power-up run: held low, or following the supply during the ramp."""
    if follow is None:
        return ""
    try:
        value = float(follow)
    except ValueError:
        raise RecordError(f"follow={follow} is not a number") from None
    if value not in (0, 1):
        raise RecordError(f"follow={follow} is neither 0 nor 1")
    return "supply" if value else "low"


def sigma(values):
    if len(values) < 2:
        raise RecordError("a sigma needs at least two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def comparator_rows(found):
    """One row a corner: the offset's spread, the threshold's range and the worst decision times."""
    rows = []
    for (corner, _, _), runs in found.items():
        offsets = [run["offset_mv"] for run in runs]
        thresholds = [run["threshold_mv"] for run in runs]
        rows.append([
            corner, len(runs), f"{sum(offsets) / len(offsets):.3f}",
            f"{sigma(offsets):.3f}" if len(runs) > 1 else "-",
            f"{min(offsets):.3f}", f"{max(offsets):.3f}", f"{min(thresholds):.3f}", f"{max(thresholds):.3f}",
            f"{max(run['decision_1mv_ns'] for run in runs):.3f}", f"{max(run['decision_5mv_ns'] for run in runs):.3f}",
        ])
    return rows


def powerup_rows(found):
    """One row a corner, ramp and CMP: each latch's highest level and the runs in which it read high."""
    rows = []
    for (corner, ramp, cmp), runs in found.items():
        high_a = sum(run["da_peak_pct"] >= 50 for run in runs)
        high_b = sum(run["db_peak_pct"] >= 50 for run in runs)
        both = sum(run["da_peak_pct"] >= 50 and run["db_peak_pct"] >= 50 for run in runs)
        rows.append([corner, ramp, cmp, len(runs), f"{max(run['da_peak_pct'] for run in runs):.2f}",
                     f"{max(run['db_peak_pct'] for run in runs):.2f}", high_a, high_b, both])
    return rows


COMPARATOR_COLUMNS = ["corner", "runs", "offset_mean_mv", "offset_sigma_mv", "offset_least_mv", "offset_greatest_mv",
                      "threshold_least_mv", "threshold_greatest_mv", "decision_1mv_ns", "decision_5mv_ns"]
POWERUP_COLUMNS = ["corner", "ramp", "cmp", "runs", "da_peak_pct", "db_peak_pct", "da_high", "db_high", "both_high"]


def write(columns, rows, output):
    with open(output, "w", newline="") as handle:
        handle.write("# Generated by bench/comparator_records.py from the runs of make comparator-records; do not edit.\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--comparator", nargs="+", metavar="FOLDER", help="summarise comparator runs")
    parser.add_argument("--powerup", nargs="+", metavar="FOLDER", help="summarise power-up runs")
    parser.add_argument("--write", help="CSV file to write")
    args = parser.parse_args()
    try:
        if args.comparator or args.powerup:
            if not args.write:
                raise RecordError("--write is needed with a summary")
            rows = []
            if args.comparator:
                for folder in args.comparator:
                    rows += comparator_rows(collect(folder, "comparator", "command.log", FIGURES))
                write(COMPARATOR_COLUMNS, rows, args.write)
            else:
                for folder in args.powerup:
                    rows += powerup_rows(collect(folder, "powerup", "run.log", POWERUP))
                write(POWERUP_COLUMNS, rows, args.write)
            return 0
        measure()
    except (RecordError, OSError, ValueError) as error:
        print(f"comparator records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
