"""Command bench of the model: block simulations at the run's corner and sample, then every case."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import correlator  # noqa: E402
from window import m_sequence  # noqa: E402

AMPLITUDE = 0.1
NOISE_DRAWS = 200


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise blocks.BlockError(f"not run by signoff: no {', '.join(missing)}")
    return {name: os.environ[name] for name in names}, int(os.environ.get("SIGNOFF_SEED", "0") or 0)


def output_noise(params, code, rng):
    """rms of the in-phase output over noise draws, in V."""
    inputs = AMPLITUDE * np.repeat(correlator.streams(code, [0]), NOISE_DRAWS, axis=0)
    outp, outn = correlator.period(params, code, inputs, rng=rng)
    return float(np.std(outp - outn))


def figures(params, rng, code=None):
    """Every figure of the model bench from one set of parameters."""
    code = m_sequence() if code is None else code
    peak_p, peak_n = correlator.in_phase(params, AMPLITUDE, code)
    peak = peak_p - peak_n
    common = (peak_p + peak_n) / 2
    offsets, outputs, wrong = correlator.offsets_case(params, AMPLITUDE, rng=rng, code=code)
    largest, interferer_wrong, worst = correlator.interferer_case(params, AMPLITUDE, rng=rng, code=code)
    worst_index = int(np.argmax(np.abs(outputs)))

    thresholds = {name: params.threshold(name, common) for name in ("a", "b")}
    adverse = {name: params.threshold(name, common, adverse=True) for name in ("a", "b")}
    nominal = {name: adverse[name] + 3 * params.offset_sigma for name in ("a", "b")}
    sigma = params.offset_sigma
    zero_p, zero_n = correlator.period(params, code, np.zeros((1, len(code))))
    return {
        "offsets_wrong": int(np.count_nonzero(wrong)),
        "interferer_pct": 100.0 * largest / peak,
        "interferer_wrong": interferer_wrong,
        "inphase_mv": peak * 1e3,
        "common_mode_mv": common * 1e3,
        "worst_offset": int(offsets[worst_index]),
        "worst_offset_mv": float(outputs[worst_index]) * 1e3,
        "worst_interferer_mv": worst[3] * 1e3,
        "worst_interferer_code": worst[0],
        "worst_interferer_chips": worst[1],
        "threshold_a_mv": thresholds["a"] * 1e3,
        "threshold_b_mv": thresholds["b"] * 1e3,
        "adverse_threshold_a_mv": adverse["a"] * 1e3,
        "adverse_threshold_b_mv": adverse["b"] * 1e3,
        "offset_a_mv": (params.trip_a - blocks.VTH) * 1e3,
        "offset_b_mv": (params.trip_b - blocks.VTH) * 1e3,
        "offset_sigma_mv": sigma * 1e3,
        "zero_input_mv": float(zero_p[0] - zero_n[0]) * 1e3,
        "inphase_margin_sigma": (peak - nominal["a"]) / sigma,
        "offset_margin_sigma": (min(nominal.values()) - abs(float(outputs[worst_index]))) / sigma,
        "interferer_margin_sigma": (min(nominal.values()) - largest) / sigma,
        "follower_gain": params.follower_gain,
        "follower_offset_mv": params.follower_offset * 1e3,
        "transfer_p": params.transfer_p,
        "transfer_n": params.transfer_n,
        "load_pf": params.load_f * 1e12,
        "plate_ff": params.plate_f * 1e15,
        "parasitic_ff": params.parasitic_f * 1e15,
        "ratio_a": params.ratio,
        "pedestal_difference_mv": (params.pedestal_p - params.pedestal_n) * 1e3,
        "share_square": params.share_square,
        "share_cube": params.share_cube,
        "settle_p_uv": params.settle_p * 1e6,
        "settle_n_uv": params.settle_n * 1e6,
        "drift_at_30mv_uv": (params.drift - 0.03 * (params.drift_ratio + 0.03 * (params.drift_square + 0.03 * params.drift_cube))) * 1e6,
        "reset_ratio": params.reset_ratio,
        "output_noise_uv": output_noise(params, code, rng) * 1e6,
    }


def main():
    try:
        env, seed = environment()
        folder = Path(env["SIGNOFF_DIR"]) / "model"
        params, details = blocks.measure(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"])
    except (blocks.BlockError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / "parameters.json").write_text(params.to_json() + "\n")
    print(f"ngspice CPU seconds: {details['cpu_seconds']:.2f}")
    rng = np.random.default_rng(seed)
    for name, value in figures(params, rng).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
