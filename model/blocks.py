"""Block simulations that give the model its parameters, through signoff's header and netlist."""

import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

from correlator import Parameters

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# Reference levels of the decision benches
VTH = 0.024
VTH_COMMON = 0.031
INPUT_COMMON = 0.2

# Shares transient: a reset chip, then chips 0 to 11 and a frame chip. The
# code alternates, so each load is idle in every other chip and its settling
# from PR can be read on either side of each share that is used: chips 2 and
# 3 at zero input, then chips 6 to 9, one share a side at STEP and one at
# LARGE, each side taking both signs, for the share's bend. The input swaps
# sign from chip to chip there, as an in-phase stream does at each change of
# code.
STEP = 0.1
LARGE = 0.15
CODE = [1, 0] * 6 + [1]
INPUT = [0.0] * 6 + [STEP, -STEP, -LARGE, LARGE, LARGE, LARGE, LARGE]
ZERO_SHARES = {"p": 2, "n": 3}
SIGNAL_SHARES = [("p", 6), ("n", 7), ("p", 8), ("n", 9)]
SETTLING_CHIPS = {"p": [1, 3, 7, 9], "n": [2, 4, 6, 8, 10]}
PERIOD = 15.625e-9
# The clock starts 392 ns after the supply edge, as in the whole-circuit
# benches, by which time the bias runs at every corner.
START = 392e-9
BRIDGE = 0.3e-9
EDGE = 0.1e-9

# Load leakage, from the statics deck
LEAK_LEVELS = [-0.05, 0.0, 0.05, 0.1, 0.15]
HOLD_OHM = 1e9

# Trip search
# One strobe every 16 ns lets the references recover from both comparators'
# kickback. At 8 ns the trip points read up to 0.7 mV high at ss_cold, and
# at 12, 16 and 32 ns they agreed within 0.12 mV. Eight halving steps from
# 8 mV reach 16 mV either side of V_th to 62.5 uV.
SEARCH_PERIOD = 16e-9
SEARCH_FIRST = 20e-9
SEARCH_CYCLES = 8
SEARCH_STEP = 8e-3
SECOND_COMMON = 0.060

# Matching: the first stage of each comparator (signal and reference pairs,
# and the cross-coupled NMOS pair referred to the input at unity gain, which
# bounds the 30-sample spreads of doc/margins.rst from above).
OFFSET_DEVICES = ["XMSP", "XMSN", "XMRP", "XMRN", "XMNP", "XMNN"]


class BlockError(RuntimeError):
    pass


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(levels, times):
    """PWL points that hold each level from its time on, with EDGE ramps."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def nominal_header(header):
    """The run's header with its mismatch sections replaced by the plain ones."""
    lines = []
    for line in header.splitlines():
        if line.lower().startswith(".lib") and line.endswith("_mismatch"):
            line = line[: -len("_mismatch")]
        lines.append(line)
    return "\n".join(lines) + "\n"


class Runner:
    """Writes and runs the block decks in one folder, one ngspice at a time."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        for path in (self.header, self.netlist):
            if not path.exists():
                raise BlockError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        init = KIT / ".spiceinit"
        if not init.exists():
            raise BlockError(f"missing {init}")
        text = init.read_text().replace("$PDK_ROOT/$PDK", str(KIT.parent.parent))
        (self.folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
        self.cpu = 0.0

    def run(self, name, body, header=None, params=""):
        deck = self.folder / f"{name}.sp"
        header_path = self.header
        if header is not None:
            header_path = self.folder / f"{name}.header.spice"
            header_path.write_text(header)
        deck.write_text(
            f"Norcel model block {name}\n"
            f".include {header_path}\n"
            f".include {self.netlist}\n"
            f".param vthcm={VTH_COMMON} vth={VTH} vcm={INPUT_COMMON}\n"
            f"{params}"
            f"{body}"
        )
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True, timeout=900
        )
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        errors = [
            line
            for line in (result.stdout + result.stderr).splitlines()
            if line.startswith("Error") or "Unable to open" in line or "mismatched XSPICE/co-simulator" in line
        ]
        if result.returncode != 0 or errors:
            raise BlockError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(errors[:3])}")
        return self.folder


def read_values(path, names):
    if not path.exists():
        raise BlockError(f"missing {path.name}")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BlockError(f"{path.name}: unreadable line {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BlockError(f"{path.name}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"{path.name}: no {', '.join(missing)}")
    for name in names:
        if not np.isfinite(values[name]):
            raise BlockError(f"{path.name}: {name} is not finite")
    return values


def read_table(path, columns):
    """wrdata output: time, then each vector's time and value."""
    if not path.exists():
        raise BlockError(f"missing {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path.name}: {error}") from None
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise BlockError(f"{path.name}: expected {len(columns)} vectors, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path.name}: values that are not finite")
    table = {"x": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table


# FOLLOWERS, CAPACITANCES AND NOISE

def followers(table):
    """V_sf, G and the bend of SFP - SFN against x, a cubic through the DC sweep."""
    x = table["x"]
    difference = table["sfp"] - table["sfn"]
    if np.ptp(x) <= 0:
        raise BlockError("follower sweep has no span")
    cube, square, gain, offset = np.polyfit(x, difference, 3)
    level = float(np.interp(0.0, x, (table["sfp"] + table["sfn"]) / 2))
    if gain <= 0:
        raise BlockError(f"follower gain {gain:.3f}: the sweep is not of a follower pair")
    return {"gain": float(gain), "offset": float(offset), "square": float(square), "cube": float(cube), "level": level}


def plate_capacitances(values, frequency=1e6):
    """C_C and each plate's parasitic from the two plates' impedance matrix."""
    impedance = np.array(
        [
            [complex(values["plate_aa_re"], values["plate_aa_im"]), complex(values["plate_ab_re"], values["plate_ab_im"])],
            [complex(values["plate_ba_re"], values["plate_ba_im"]), complex(values["plate_bb_re"], values["plate_bb_im"])],
        ]
    )
    capacitance = np.linalg.inv(impedance).imag / (2 * np.pi * frequency)
    sampling = -capacitance[0, 1]
    if not 0 < sampling < capacitance[0, 0]:
        raise BlockError(f"plate capacitances do not fit: {capacitance}")
    return {"plate_f": capacitance[0, 0], "sampling_f": sampling, "parasitic_f": capacitance[0, 0] - sampling}


def statics(runner):
    body = (HERE / "statics.sp").read_text()
    folder = runner.run("statics", body)
    names = [f"plate_{pair}_{part}" for pair in ("aa", "ba", "ab", "bb") for part in ("re", "im")]
    values = read_values(
        folder / "statics.values",
        names + ["load_f", "sample_noise_v", "share_noise_v", "reset_noise_v", "reset_ohm"] + [f"leak_{i}_a" for i in range(len(LEAK_LEVELS))],
    )
    follower = followers(read_table(folder / "statics_followers.dat", ["sfp", "sfn"]))
    plates = plate_capacitances(values)
    return {
        "follower_gain": follower["gain"],
        "follower_offset": follower["offset"],
        "follower_square": follower["square"],
        "follower_cube": follower["cube"],
        "follower_level": follower["level"],
        "plate_f": plates["plate_f"],
        "sampling_f": plates["sampling_f"],
        "parasitic_f": plates["parasitic_f"],
        "load_f": values["load_f"],
        "share_noise": float(np.hypot(values["sample_noise_v"], values["share_noise_v"])),
        "reset_noise": values["reset_noise_v"],
        "reset_ohm": values["reset_ohm"],
        **leakage(values, values["load_f"]),
    }


def leakage(values, load_f, levels=LEAK_LEVELS, hold_ohm=HOLD_OHM):
    """A load's step in one chip, drift - e V - e2 V^2 - e3 V^3, from its leakage.

    The statics deck reads the current that holds OUTP at each level, which
    is the current that the load would otherwise lose. Its 1 GOhm hold is
    taken out. At ff_hot the loss grows more slowly than the level (about
    8, 12 and 14 nA at 30, 60 and 100 mV), so a line would overstate it.
    """
    levels = np.asarray(levels, dtype=float)
    lost = np.array([values[f"leak_{i}_a"] for i in range(len(levels))]) - levels / hold_ohm
    cube, square, conductance, zero = np.polyfit(levels, lost, 3)
    scale = PERIOD / load_f
    return {"drift": -zero * scale, "drift_ratio": conductance * scale, "drift_square": square * scale, "drift_cube": cube * scale}


# SHARES

def shares_stimulus(vdd):
    chip0 = START + PERIOD
    times = [chip0 + n * PERIOD + BRIDGE for n in range(len(CODE))]
    code = steps([vdd] + [bit * vdd for bit in CODE], [0.0] + times)
    drive = steps([0.0] + INPUT, [0.0] + times)
    last = len(CODE) - 1
    frame = [
        (0.0, vdd),
        (chip0 + PERIOD / 2 + BRIDGE, vdd),
        (chip0 + PERIOD / 2 + BRIDGE + EDGE, 0.0),
        (chip0 + (last - 1) * PERIOD + PERIOD / 2 + BRIDGE, 0.0),
        (chip0 + (last - 1) * PERIOD + PERIOD / 2 + BRIDGE + EDGE, vdd),
        (chip0 + last * PERIOD + PERIOD / 2 + BRIDGE, vdd),
        (chip0 + last * PERIOD + PERIOD / 2 + BRIDGE + EDGE, 0.0),
    ]
    # PR of the frame chip runs in its CLK-low half and may end just before
    # the next rising edge (12 ns into the chip at ss_cold), so the run stops
    # short of that edge rather than at 0.7 of the chip.
    stop = chip0 + last * PERIOD + 0.95 * PERIOD
    return (
        f"VCODE code_s 0 {pwl(code)}\n"
        f"VFRAME frame_s 0 {pwl(frame)}\n"
        f"VDRIVE x 0 {pwl(drive)}\n"
        f".tran 0.2n {stop:.6e} 0 1n uic\n"
    )


def rising(time, signal, level, after=0.0):
    """Times where signal rises through level, after a time."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    times = []
    for i in index:
        t = time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])
        if t > after:
            times.append(t)
    return np.array(times)


def geometric_fit(chips, steps):
    """A and q of steps = A q^chip, least squares over q from 0.01 to 0.98."""
    chips = np.asarray(chips, dtype=float)
    steps = np.asarray(steps, dtype=float)
    best = None
    for ratio in np.linspace(0.01, 0.98, 98):
        basis = ratio**chips
        first = float(np.dot(basis, steps) / np.dot(basis, basis))
        error = float(np.sum((steps - first * basis) ** 2))
        if best is None or error < best[0]:
            best = (error, first, float(ratio))
    return best[1], best[2]


def share_figures(table, vdd, follower, plate_f, load_f, drift=0.0, drift_ratio=0.0):
    """Pedestals, settling, share transfer and bend, and reset from the shares transient.

    follower gives SFP - SFN for an input x. Each share is
    v = V_ped,s + t_s F + b2 F^2 + b3 F^3 of the follower swing F, with b2 and b3
    common to both sides, since they come from the sampling.

    The loads are read where PC rises in every chip, after PS has let go of
    plate A and before PI. Read during PS they would carry plate A's coupling
    through the open steering switches, which follows the input.

    Each load keeps settling from PR for tens of chips, by about 25 uV in
    chip 2 at tt, which is 5 mV of a share. A load's settling in the chip of
    its share is therefore taken from its own idle steps in the chips on
    either side, after its leakage drift is taken out.
    """
    time = table["x"]
    chip0 = START + PERIOD
    last = len(CODE) - 1
    strobes = rising(time, table["cmp"], vdd / 2, chip0 + 2 * PERIOD)
    if len(strobes) != 1:
        raise BlockError(f"shares: found {len(strobes)} strobes after chip 1, expected 1")
    edges = rising(time, table["pc"], vdd / 2, chip0)[: len(CODE)] - 0.05e-9
    if len(edges) != len(CODE):
        raise BlockError(f"shares: found {len(edges)} cancel phases, expected {len(CODE)}")
    loads = {"p": np.interp(edges[:last], time, table["outp"]), "n": np.interp(edges[:last], time, table["outn"])}
    a = load_f / (load_f + plate_f)

    def leak(side, chip):
        return drift - drift_ratio * loads[side][chip]

    def settling(side, chip):
        """The idle load's step in chip, less its drift."""
        if CODE[chip] == (side == "p"):
            raise BlockError(f"shares: load {side.upper()} is not idle in chip {chip}")
        return loads[side][chip + 1] - loads[side][chip] - leak(side, chip)

    def share(side, chip):
        """v of the share in chip, with the load's settling from its neighbours."""
        before, after = settling(side, chip - 1), settling(side, chip + 1)
        local = np.sign(before) * np.sqrt(before * after) if before * after > 0 else (before + after) / 2
        load = loads[side]
        mixed = (load[chip + 1] - local - drift) / (1.0 - drift_ratio)
        return (mixed - a * load[chip]) / (1.0 - a)

    zero = {side: share(side, chip) for side, chip in ZERO_SHARES.items()}
    level = follower(0.0)
    rows, steps = [], []
    for side, chip in SIGNAL_SHARES:
        swing = follower(INPUT[chip])
        rows.append([swing - level if side == "p" else 0.0, swing - level if side == "n" else 0.0,
                     swing**2 - level**2, swing**3 - level**3])
        steps.append(share(side, chip) - zero[side])
    transfer_p, transfer_n, square, cube = np.linalg.solve(np.array(rows), np.array(steps))
    transfer = {"p": transfer_p, "n": transfer_n}
    pedestal = {side: zero[side] - transfer[side] * level - square * level**2 - cube * level**3 for side in zero}
    fits = {side: geometric_fit(chips, [settling(side, chip) for chip in chips]) for side, chips in SETTLING_CHIPS.items()}

    # Reset: the loads just after the first and the last PR, and the width of
    # the last PR, which sets r with the switches' resistance
    first_p, last_p = np.interp(edges[[0, last]], time, table["outp"])
    first_n, last_n = np.interp(edges[[0, last]], time, table["outn"])
    starts = rising(time, table["pr"], vdd / 2, strobes[0])
    ends = rising(time, -table["pr"], -vdd / 2, strobes[0])
    if len(starts) != 1 or len(ends) != 1 or ends[0] <= starts[0]:
        raise BlockError("shares: no whole PR pulse in the frame chip")
    return {
        "transfer_p": float(transfer_p),
        "transfer_n": float(transfer_n),
        "share_square": float(square),
        "share_cube": float(cube),
        "pedestal_p": float(pedestal["p"]),
        "pedestal_n": float(pedestal["n"]),
        "settle_p": fits["p"][0],
        "settle_n": fits["n"][0],
        "settle_ratio_p": fits["p"][1],
        "settle_ratio_n": fits["n"][1],
        "reset_width": float(ends[0] - starts[0]),
        "reset_p": (first_p + last_p) / 2,
        "reset_n": (first_n + last_n) / 2,
    }


def shares(runner, follower, plate_f, load_f, drift, drift_ratio):
    body = (HERE / "shares.sp").read_text() + shares_stimulus(runner.vdd)
    body += (
        ".save v(xdut.outp) v(xdut.outn) v(cmp) v(pc) v(pr)\n"
        ".control\nset xtrtol=2\nrun\n"
        "wrdata shares.dat v(xdut.outp) v(xdut.outn) v(cmp) v(pc) v(pr)\n"
        ".endc\n.end\n"
    )
    folder = runner.run("shares", body, params=f".param period={PERIOD} tstart={START}\n")
    table = read_table(folder / "shares.dat", ["outp", "outn", "cmp", "pc", "pr"])
    return share_figures(table, runner.vdd, follower, plate_f, load_f, drift, drift_ratio)


# TRIP SEARCH

def search_deck(searches, vdd):
    """Drive and search lines for a list of (comparator, common mode)."""
    lines, common, select, terms, ends = [], [], [], [], []
    for index, (comparator, level) in enumerate(searches):
        first = SEARCH_FIRST + index * SEARCH_CYCLES * SEARCH_PERIOD
        end = first + SEARCH_CYCLES * SEARCH_PERIOD - 0.5e-9
        begin = 0.0 if index == 0 else first - 0.5e-9
        sign = 1 if comparator == "a" else -1
        common += [(begin, level), (end - EDGE, level)]
        select += [(begin, sign), (end - EDGE, sign)]
        window = [(0.0, 1.0)] if index == 0 else [(0.0, 0.0), (begin, 0.0), (begin + EDGE, 1.0)]
        window += [(end - EDGE, 1.0), (end, 0.0)]
        rate = [(0.0, 0.0)]
        for cycle in range(SEARCH_CYCLES):
            start = first + cycle * SEARCH_PERIOD + 4.5e-9
            value = SEARCH_STEP * 0.5**cycle / (2e-9 - EDGE)
            rate += [(start, 0.0), (start + EDGE, value), (start + 2e-9 - EDGE, value), (start + 2e-9, 0.0)]
        latch = "da" if comparator == "a" else "db"
        lines += [
            f"VRATE{index} rate{index} 0 {pwl(rate)}",
            f"VWINDOW{index} window{index} 0 {pwl(window)}",
            f"CSEARCH{index} search{index} 0 1",
            f"RSEARCH{index} search{index} 0 1e15",
            f"BSEARCH{index} 0 search{index} I = v(rate{index})*(1 - 2*v({latch})/{vdd})",
        ]
        terms.append(f"v(window{index})*({VTH} + v(search{index}))")
        ends.append(end - 1e-9)
    common.append((ends[-1] + 2e-9, searches[-1][1]))
    select.append((ends[-1] + 2e-9, select[-1][1]))
    lines += [
        f"VCOMMON common 0 {pwl(common)}",
        f"VSELECT select 0 {pwl(select)}",
        f"BDIFF difference 0 V = {' + '.join(terms)}",
        "BOUTP xdut.outp 0 V = v(common) + 0.5*v(select)*v(difference)",
        "BOUTN xdut.outn 0 V = v(common) - 0.5*v(select)*v(difference)",
    ]
    stop = SEARCH_FIRST + len(searches) * SEARCH_CYCLES * SEARCH_PERIOD
    control = [".tran 0.1n {:.6e} 0 1n uic".format(stop), ".save v(difference)", ".control", "set xtrtol=2", "run"]
    for index, end in enumerate(ends):
        control.append(f"meas tran trip{index} find v(difference) at={end:.6e}")
        control.append(f'echo "trip{index} = $&trip{index}" >> trip.values')
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def trips(runner, searches, header=None, name="trip"):
    body = (HERE / "trip.sp").read_text() + search_deck(searches, runner.vdd)
    params = f".param period={SEARCH_PERIOD} tfirst={SEARCH_FIRST}\n"
    values_path = runner.folder / "trip.values"
    if values_path.exists():
        values_path.unlink()
    folder = runner.run(name, body, header=header, params=params)
    values = read_values(folder / "trip.values", [f"trip{i}" for i in range(len(searches))])
    (folder / f"{name}.values").write_text(values_path.read_text())
    found = [values[f"trip{i}"] for i in range(len(searches))]
    reach = SEARCH_STEP * 2 * (1 - 0.5**SEARCH_CYCLES)
    for (comparator, level), value in zip(searches, found):
        if abs(value - VTH) >= reach - SEARCH_STEP * 0.5 ** (SEARCH_CYCLES - 1):
            raise BlockError(f"trip search of comparator {comparator.upper()} at {level * 1e3:.0f} mV ran out of range")
    return found


# MATCHING

def mismatch_coefficients():
    """A_VT of sg13_lv_nmos and sg13_lv_pmos in V um, from the kit."""
    path = KIT / "models" / "sg13g2_moslv_mismatch.lib"
    if not path.exists():
        raise BlockError(f"missing {path}")
    text = path.read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise BlockError(f"{path.name}: no delvto_mm for {kind}")
        found[kind] = float(match.group(1))
    return found


def offset_sigma(schematic=ROOT / "circuit" / "comparator.sp"):
    """Input-referred offset sigma of one comparator, in V."""
    coefficients = mismatch_coefficients()
    sizes = {}
    for line in Path(schematic).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in OFFSET_DEVICES:
            kind = "nmos" if "nmos" in fields[5] else "pmos"
            params = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
            w = float(params["w"].rstrip("u"))
            l = float(params["l"].rstrip("u"))
            sizes[fields[0]] = (kind, w, l)
    missing = set(OFFSET_DEVICES) - set(sizes)
    if missing:
        raise BlockError(f"{schematic}: no {', '.join(sorted(missing))}")
    variance = sum((coefficients[kind] / np.sqrt(w * l)) ** 2 for kind, w, l in sizes.values())
    return float(np.sqrt(variance))


# ALL BLOCKS

def measure(folder, header, netlist, vdd, comparators=True):
    """Parameters of one corner and sample, with the intermediate figures.

    Without the comparators the trip searches are left out and every trip
    point is V_th, which serves figures of the loads alone.
    """
    runner = Runner(folder, header, netlist, vdd)
    fixed = statics(runner)
    def follower(x):
        return fixed["follower_offset"] + x * (fixed["follower_gain"] + x * (fixed["follower_square"] + x * fixed["follower_cube"]))

    share = shares(runner, follower, fixed["plate_f"], fixed["load_f"], fixed["drift"], fixed["drift_ratio"])

    header_text = Path(header).read_text()
    plain = nominal_header(header_text)
    if not comparators:
        nominal = [VTH, VTH, VTH]
        drawn = nominal[:2]
    else:
        nominal = trips(runner, [("a", VTH_COMMON), ("b", VTH_COMMON), ("a", SECOND_COMMON)], header=plain, name="trip_nominal")
        if plain.strip() == header_text.strip():
            drawn = nominal[:2]
        else:
            drawn = trips(runner, [("a", VTH_COMMON), ("b", VTH_COMMON)], name="trip_sample")

    params = Parameters(
        follower_gain=fixed["follower_gain"],
        follower_offset=fixed["follower_offset"],
        follower_square=fixed["follower_square"],
        follower_cube=fixed["follower_cube"],
        load_f=fixed["load_f"],
        plate_f=fixed["plate_f"],
        parasitic_f=fixed["parasitic_f"],
        transfer_p=share["transfer_p"],
        transfer_n=share["transfer_n"],
        pedestal_p=share["pedestal_p"],
        pedestal_n=share["pedestal_n"],
        share_square=share["share_square"],
        share_cube=share["share_cube"],
        settle_p=share["settle_p"],
        settle_n=share["settle_n"],
        settle_ratio_p=share["settle_ratio_p"],
        settle_ratio_n=share["settle_ratio_n"],
        drift=fixed["drift"],
        drift_ratio=fixed["drift_ratio"],
        drift_square=fixed["drift_square"],
        drift_cube=fixed["drift_cube"],
        reset_ratio=float(np.exp(-share["reset_width"] / (fixed["reset_ohm"] * fixed["load_f"]))),
        reset_p=share["reset_p"],
        reset_n=share["reset_n"],
        share_noise=fixed["share_noise"],
        reset_noise=fixed["reset_noise"],
        trip_a=drawn[0],
        trip_b=drawn[1],
        nominal_trip_a=nominal[0],
        nominal_trip_b=nominal[1],
        trip_common=VTH_COMMON,
        trip_slope=(nominal[2] - nominal[0]) / (SECOND_COMMON - VTH_COMMON),
        offset_sigma=offset_sigma(),
    )
    details = {
        "follower_level": fixed["follower_level"],
        "sampling_f": fixed["sampling_f"],
        "reset_ohm": fixed["reset_ohm"],
        "reset_width": share["reset_width"],
        "cpu_seconds": runner.cpu,
    }
    return params, details
