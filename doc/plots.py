import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import correlator  # noqa: E402
import linearity  # noqa: E402
import offsets  # noqa: E402
import startup  # noqa: E402
from traces import TraceError  # noqa: E402
from window import m_sequence, share_ratio  # noqa: E402

PARAMETERS = ROOT / "model" / "tt_parameters.json"
RECORDS = ROOT / "build" / "signoff" / "model-records" / "spec" / "model"
STARTUP = ROOT / "build" / "plots" / "startup" / "spec" / "startup"
LIMITS = ROOT / "signoff" / "norcel.limits.toml"
OUT = ROOT / "doc"

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = (-40, 85)
AMPLITUDE = 0.1                                   # chip amplitude of the decision bench
SWEEP = np.linspace(0.0, 0.15, 31)
FIT_POINTS = np.array([0.02, 0.06, 0.10, 0.15])   # the linearity row's four periods
DEVIATION_FROM = 0.01                             # below this the line is too close to zero for a ratio

# STYLE
COLORS = {"tt": "#202020", "ss_cold": "#1f5fa8", "ff_hot": "#c0392b", -40: "#1f5fa8", 85: "#c0392b"}
LIMIT_COLOR = "#2e8b57"
STYLE = {
    "figure.figsize": (6.4, 4.0),
    "savefig.dpi": 100,
    "font.family": "DejaVu Sans",
    "font.size": 9,
    "axes.grid": True,
    "axes.spines.top": False,
    "axes.spines.right": False,
    "grid.color": "#dddddd",
    "grid.linewidth": 0.6,
    "legend.frameon": False,
    "legend.fontsize": 8,
    "lines.linewidth": 1.2,
    "lines.markersize": 3,
}


class InputError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def weights(code, a):
    """Weight of each chip's share in the output at the end of one period."""
    code = np.asarray(code, dtype=int)
    later = np.empty(len(code), dtype=int)
    for bit in (0, 1):
        chips = np.flatnonzero(code == bit)
        later[chips] = np.arange(len(chips))[::-1]
    return (2 * code - 1) * (1.0 - a) * a ** later


# INPUTS

def read_tt(path):
    try:
        return offsets.load(path)[0]
    except (OSError, ValueError, KeyError) as error:
        raise InputError(f"{shown(path)}: {error}") from None


def read_corners(records, tt):
    """Parameters of each corner from the model record run, tt from the committed file when absent."""
    corners = {}
    for corner in CORNERS:
        path = Path(records) / corner / "model" / "parameters.json"
        if not path.exists():
            continue
        try:
            corners[corner] = (correlator.Parameters.from_json(path.read_text()), path)
        except (OSError, ValueError) as error:
            raise InputError(f"{shown(path)}: {error}") from None
    if "tt" not in corners:
        corners["tt"] = tt
    return {corner: corners[corner] for corner in CORNERS if corner in corners}


def read_startup(folder):
    folder = Path(folder)
    traces = {}
    for temp in TEMPERATURES:
        runs = sorted(folder.glob(f"*temp_{temp}"))
        if not runs:
            raise InputError(f"{shown(folder)}: no start-up run at {temp} C (make plots runs the bench)")
        if len(runs) > 1:
            raise InputError(f"{shown(folder)}: {len(runs)} start-up runs at {temp} C, expected one")
        traces[temp] = startup.read_trace(runs[0] / startup.TRACE_NAME)
    return traces


def read_limits(path):
    try:
        specs = {spec["name"]: spec for spec in tomllib.loads(Path(path).read_text())["spec"]}
        return {name: float(specs[name]["max"]) for name in ("startup", "model_interferer", "linearity")}
    except (KeyError, TypeError) as error:
        raise InputError(f"{shown(path)}: no limit {error}") from None
    except (OSError, ValueError) as error:
        raise InputError(f"{shown(path)}: {error}") from None


# MODEL FIGURES

def thresholds(params, common):
    return {
        "a": params.threshold("a", common),
        "b": params.threshold("b", common),
        "adverse a": params.threshold("a", common, adverse=True),
        "adverse b": params.threshold("b", common, adverse=True),
    }


def offset_outputs(params):
    """Output at 100 mV for code offsets 0 to 126, and the thresholds at the in-phase common mode."""
    outp, outn = correlator.in_phase(params, AMPLITUDE)
    _, off_peak, _ = correlator.offsets_case(params, AMPLITUDE)
    output = np.concatenate(([outp - outn], off_peak))
    return output, thresholds(params, (outp + outn) / 2)


def interferer_shares(params):
    """Largest output of each Gold code over every offset and both polarities, in % of in-phase."""
    code = m_sequence()
    outp, outn = correlator.in_phase(params, AMPLITUDE)
    peak = outp - outn
    shares = []
    for other in correlator.gold_family(code):
        largest = 0.0
        for polarity in (1, -1):
            inputs = AMPLITUDE * correlator.streams(other, np.arange(len(code)), polarity)
            loads = correlator.period(params, code, inputs)
            largest = max(largest, float(np.max(np.abs(loads[0] - loads[1]))))
        shares.append(100.0 * largest / peak)
    levels = {name: 100.0 * value / peak for name, value in thresholds(params, (outp + outn) / 2).items()}
    return np.array(shares), levels


def in_phase_outputs(params, amplitudes):
    code = m_sequence()
    inputs = np.outer(amplitudes, correlator.streams(code, [0])[0])
    outp, outn = correlator.period(params, code, inputs)
    return outp - outn


def linearity_sweep(params):
    output = in_phase_outputs(params, SWEEP)
    points = in_phase_outputs(params, FIT_POINTS)
    slope, intercept = np.polyfit(FIT_POINTS, points, 1)
    return {
        "output": output,
        "points": points,
        "line": slope * SWEEP + intercept,
        "slope": slope,
        "deviation_pct": linearity.deviation(FIT_POINTS, points),
    }


# PLOTS

def save(figure, path, sources):
    figure.savefig(path, metadata={"Comment": f"Generated by doc/plots.py from {sources}."})
    plt.close(figure)
    print(f"{shown(path)}")


def plot_window(tt, path, source):
    code = m_sequence()
    chips = np.arange(len(code))
    ideal_a = share_ratio()
    figure, axes = plt.subplots(layout="constrained")
    for a, marker, label in (
        (ideal_a, "o", "ideal, a = 200/201"),
        (tt.ratio, "x", f"model at tt, a = {tt.ratio:.5f}"),
    ):
        weight = weights(code, a)
        axes.plot(chips, weight * 1e3, marker, markerfacecolor="none", label=label)
        print(f"  {label}: newest {np.max(np.abs(weight)):.3e}, oldest keeps {a ** (np.count_nonzero(code) - 1):.3f} of the newest")
    axes.axhline(0.0, color="#888888", linewidth=0.6)
    axes.set_xlim(-2, len(code) + 1)
    axes.set_xlabel("chip index in the period")
    axes.set_ylabel("weight in the output (10$^{-3}$)")
    axes.legend(loc="center right")
    save(figure, path, source)


def plot_offsets(corners, path, sources):
    figure, axes = plt.subplots(layout="constrained")
    handles = []
    for corner, params in corners.items():
        color = COLORS[corner]
        output, levels = offset_outputs(params)
        axes.plot(np.arange(len(output)), output * 1e3, ".-", color=color, linewidth=0.5)
        axes.plot(0, output[0] * 1e3, "o", color=color, markerfacecolor="none", markersize=6)
        for name, sign, style in (("a", 1, "-"), ("b", -1, "-"), ("adverse a", 1, "--"), ("adverse b", -1, "--")):
            axes.axhline(sign * levels[name] * 1e3, color=color, linestyle=style, linewidth=0.8)
        handles.append(Line2D([], [], color=color, marker=".", label=corner))
        off_peak = output[1:]
        worst = 1 + int(np.argmax(np.abs(off_peak)))
        print(f"  {corner}: in phase {output[0] * 1e3:.2f} mV, off-peak {off_peak.min() * 1e3:.2f} to {off_peak.max() * 1e3:.2f} mV "
              f"(largest at offset {worst}), thresholds +{levels['a'] * 1e3:.2f} and -{levels['b'] * 1e3:.2f} mV, "
              f"adverse +{levels['adverse a'] * 1e3:.2f} and -{levels['adverse b'] * 1e3:.2f} mV")
    handles.append(Line2D([], [], color="#888888", label="threshold"))
    handles.append(Line2D([], [], color="#888888", linestyle="--", label="threshold at 3 $\\sigma$ adverse"))
    axes.annotate("in phase", (0, output[0] * 1e3), xytext=(8, -2), textcoords="offset points", fontsize=8)
    ticks = [-30, -10, -4, -2, 0, 2, 4, 10, 30, 60]
    axes.set_yscale("symlog", linthresh=4.0, linscale=0.8)
    axes.set_ylim(-40, 90)
    axes.set_yticks(ticks)
    axes.set_yticklabels([f"{tick:g}" for tick in ticks])
    axes.minorticks_off()
    axes.set_xlim(-2, 128)
    axes.set_xlabel("code offset (chips)")
    axes.set_ylabel("OUTP - OUTN at 100 mV (mV)")
    axes.legend(handles=handles, loc="upper right", bbox_to_anchor=(1.0, 0.74), ncol=3)
    save(figure, path, sources)


def plot_interferer(tt, limit, path, source):
    shares, levels = interferer_shares(tt)
    figure, axes = plt.subplots(layout="constrained")
    axes.plot(np.arange(len(shares)), shares, "o", color=COLORS["tt"], markerfacecolor="none", label="model at tt")
    axes.axhline(limit, color=LIMIT_COLOR, linewidth=1.2, label=f"limit, {limit:g} %")
    axes.axhline(levels["a"], color="#666666", linestyle="-", linewidth=0.8, label="thresholds A and B")
    axes.axhline(levels["b"], color="#666666", linestyle="-", linewidth=0.8)
    axes.axhline(levels["adverse a"], color="#666666", linestyle="--", linewidth=0.8, label="thresholds at 3 $\\sigma$ adverse")
    axes.axhline(levels["adverse b"], color="#666666", linestyle="--", linewidth=0.8)
    axes.set_ylim(0, 1.25 * max(limit, levels["a"], levels["b"]))
    axes.set_xlim(-2, len(shares) + 1)
    axes.set_xlabel("Gold family code")
    axes.set_ylabel("largest |OUTP - OUTN|, share of in phase (%)")
    axes.legend(loc="lower right", ncol=2)
    save(figure, path, source)
    worst = int(np.argmax(shares))
    print(f"  largest {shares[worst]:.2f} % (code {worst}), median {np.median(shares):.2f} %, thresholds {levels['a']:.1f} and "
          f"{levels['b']:.1f} %, adverse {levels['adverse a']:.1f} and {levels['adverse b']:.1f} %")


def plot_linearity(corners, limit, path, sources):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, layout="constrained", height_ratios=(2, 1))
    shown_from = SWEEP >= DEVIATION_FROM
    for corner, params in corners.items():
        color = COLORS[corner]
        sweep = linearity_sweep(params)
        upper.plot(SWEEP * 1e3, sweep["output"] * 1e3, "-", color=color, label=corner)
        upper.plot(SWEEP * 1e3, sweep["line"] * 1e3, ":", color=color, linewidth=0.8)
        upper.plot(FIT_POINTS * 1e3, sweep["points"] * 1e3, "o", color=color, markerfacecolor="none")
        deviation = 100.0 * (sweep["output"] - sweep["line"]) / sweep["line"]
        lower.plot(SWEEP[shown_from] * 1e3, deviation[shown_from], "-", color=color)
        print(f"  {corner}: {sweep['output'][-1] * 1e3:.2f} mV at 150 mV, slope {sweep['slope']:.4f}, "
              f"deviation {sweep['deviation_pct']:.2g} %")
    for sign in (1, -1):
        lower.axhline(sign * limit, color=LIMIT_COLOR, linewidth=1.0)
    lower.text(152, limit, f"limit, $\\pm${limit:g} %", color=LIMIT_COLOR, fontsize=8, ha="right", va="bottom")
    upper.plot([], [], "k:", linewidth=0.8, label="best-fit line")
    upper.plot([], [], "ko", markerfacecolor="none", label="fit points")
    upper.set_ylabel("OUTP - OUTN (mV)")
    upper.legend(loc="upper left")
    lower.set_ylim(-1.5 * limit, 1.5 * limit)
    lower.set_xlim(0, 155)
    lower.set_xlabel("chip amplitude, in phase (mV)")
    lower.set_ylabel("deviation (%)")
    save(figure, path, sources)


def plot_startup(traces, limit, path, source):
    figure, axes = plt.subplots(layout="constrained")
    for temp, (time, ib, _) in traces.items():
        color = COLORS[temp]
        final = startup.final_mean(time, ib)
        check = float(np.interp(startup.CHECK_AT, time, ib))
        band = final * (1 + np.array([-1, 1]) * limit / 100) * 1e6
        axes.axhspan(*band, color=color, alpha=0.06, linewidth=0)
        for edge in band:
            axes.axhline(edge, color=color, linestyle="--", linewidth=0.7)
        axes.plot(time * 1e6, ib * 1e6, color=color, label=f"{temp} °C")
        axes.plot(startup.CHECK_AT * 1e6, check * 1e6, "o", color=color, markerfacecolor="none")
        print(f"  {temp} C: final {final * 1e6:.3f} uA, {100 * abs(check - final) / final:.2g} % from it at "
              f"{startup.CHECK_AT * 1e6:g} us")
    axes.axvline(startup.RAMP_END * 1e6, color="#888888", linestyle=":", linewidth=0.8)
    axes.axvline(startup.CHECK_AT * 1e6, color="#888888", linestyle="--", linewidth=0.8)
    axes.plot([], [], "--", color="#888888", linewidth=0.7, label=f"final value $\\pm${limit:g} %")
    axes.text(startup.RAMP_END * 1e6, 0.3, " end of ramp", color="#555555", fontsize=8)
    axes.text(startup.CHECK_AT * 1e6, 0.3, " check", color="#555555", fontsize=8)
    axes.set_xlim(0, time[-1] * 1e6)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time from the start of the supply ramp (µs)")
    axes.set_ylabel("IB (µA)")
    axes.legend(loc="lower right")
    save(figure, path, source)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the datasheet.")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS, help="model parameter record at tt")
    parser.add_argument("--records", type=Path, default=RECORDS, help="model record run, one folder a corner")
    parser.add_argument("--startup", type=Path, default=STARTUP, help="run folders of the start-up bench")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    # Every input is read before the first plot is written, to avoid a half-updated set
    try:
        limits = read_limits(args.limits)
        tt = read_tt(args.parameters)
        corners = read_corners(args.records, (tt, args.parameters))
        traces = read_startup(args.startup)
    except (InputError, TraceError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for corner, (_, path) in corners.items():
        print(f"model at {corner}: {shown(path)}")
    if set(corners) == {"tt"}:
        print(f"no model records in {shown(args.records)}, corner plots at tt only")
    corner_sources = ", ".join(shown(path) for _, path in corners.values())
    models = {corner: params for corner, (params, _) in corners.items()}
    startup_source = f"{shown(args.startup)} at {' and '.join(f'{temp} C' for temp in TEMPERATURES)}"

    plt.style.use("default")
    plt.rcParams.update(STYLE)
    args.out.mkdir(parents=True, exist_ok=True)
    plot_window(tt, args.out / "plot_window.png", shown(args.parameters))
    plot_offsets(models, args.out / "plot_offsets.png", corner_sources)
    plot_interferer(tt, limits["model_interferer"], args.out / "plot_interferer.png", shown(args.parameters))
    plot_linearity(models, limits["linearity"], args.out / "plot_linearity.png", corner_sources)
    plot_startup(traces, limits["startup"], args.out / "plot_startup.png", startup_source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
