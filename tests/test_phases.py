import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import phases  # noqa: E402

SUPPLY = 1.2
TCHIP = 15.625e-9
STEP = 10e-12
RAMP = 100e-12        # 0 to 100 %, so 80 ps from 10 to 90 %


# SYNTHETIC GENERATOR

def ramp_line(time, intervals, rise=RAMP):
    """A line high over each (on, off), with linear edges of rise seconds."""
    value = np.zeros_like(time)
    for on, off in intervals:
        up = np.clip((time - on) / rise, 0, 1)
        down = np.clip((time - off) / rise, 0, 1)
        value = np.maximum(value, SUPPLY * (up - down))
    return value


def timing(gap=0.5e-9, cmp_gap=0.5e-9, pr_width=1.2e-9, overrun=False, drop_pc=None, duty=0.5):
    """Ramp starts of every pair, chip k starting at k * TCHIP.

    A pair's complement lags it by 40 ps, so it is on from on + 50 ps to
    off + 90 ps, and a pulse set gap + 40 ps after another one's off time
    leaves a non-overlap of exactly gap.
    """
    plan = {name: [] for name in ("ps", "pc", "pip", "pin", "cmp", "pr")}
    lag = 40e-12
    for k in range(1, 17):
        start, fall, end = k * TCHIP, (k + duty) * TCHIP, (k + 1) * TCHIP
        plan["ps"].append((start + 0.4e-9 + gap + lag, fall))
        cancel_on = fall + gap + lag
        pi_end = end + 0.3e-9
        if k in phases.FRAMES:
            cmp_off = fall + 0.1e-9
            plan["cmp"].append((start + 0.3e-9 + cmp_gap + lag, cmp_off))
            pr_on = cmp_off + gap + lag
            pr_off = end + 0.2e-9 if overrun else pr_on + pr_width
            plan["pr"].append((pr_on, pr_off))
            pi_on = pr_off + gap + lag
        else:
            pi_on = cancel_on + 0.1e-9
        if k != drop_pc:
            plan["pc"].append((cancel_on, pi_end + 0.1e-9))
        if pi_on < end:
            plan["pip" if phases.CODE[k] else "pin"].append((pi_on, pi_end))
    return plan


def write_bench(folder, plans, tchip=TCHIP, garble=False):
    time = np.arange(0, 17.5 * TCHIP, STEP)
    columns = {"vdd": np.full_like(time, SUPPLY), "supply_a": np.full_like(time, -20e-6)}
    for prefix, duty in zip("abs", (0.45, 0.55, 0.5)):
        columns["clk_" + prefix] = ramp_line(
            time, [((k - 0.0) * TCHIP - RAMP / 2, (k + duty) * TCHIP - RAMP / 2) for k in range(1, 18)])
        plan = plans[prefix]
        for name, intervals in plan.items():
            high = ramp_line(time, intervals)
            columns["%s_%s" % (prefix, name)] = high
            columns["%s_%sb" % (prefix, name)] = SUPPLY - ramp_line(time, [(on + 40e-12, off + 40e-12)
                                                                          for on, off in intervals])
        load = np.zeros_like(time)
        for on, off in plan["pr"]:
            k = int(on // TCHIP)
            if k in phases.CHARGED:
                charged = (time > (k - 0.4) * TCHIP) & (time < on + 50e-12)
                load[charged] = 0.12
                tail = (time >= on + 50e-12) & (time < off + 1e-9)
                load[tail] = 0.12 * np.exp(-(time[tail] - on - 50e-12) / 0.1e-9)
        columns["%s_load" % prefix] = load
    data = np.zeros((len(time), 2 * len(phases.NAMES)))
    for index, name in enumerate(phases.NAMES):
        data[:, 2 * index] = time
        data[:, 2 * index + 1] = columns[name]
    text = "\n".join(" ".join("%.9e" % x for x in row) for row in data)
    if garble:
        text = text.replace("e-", "x-", 50)
    (folder / "phases.dat").write_text(text + "\n")
    (folder / "phases.times").write_text("tchip = %g\n" % tchip)


def plans(**changes):
    normal = {key: value for key, value in changes.items() if key != "overrun"}
    return {"a": timing(duty=0.45, **normal), "b": timing(duty=0.55, **normal),
            "s": timing(overrun=changes.get("overrun", True))}


def run(folder, **changes):
    write_bench(folder, plans(**changes))
    return phases.figures(*phases.read_traces(folder))


# EDGES

def test_edge_of_a_known_ramp():
    time = np.arange(0, 2e-9, 1e-12)
    line = ramp_line(time, [(0.5e-9, 1.5e-9)])
    found = phases.edges(time, line, SUPPLY, 0, 2e-9)
    assert found == pytest.approx([80e-12, 80e-12], rel=0.02)


def test_edge_inside_one_step_is_still_measured():
    time = np.array([0, 1e-9, 1.03e-9, 3e-9, 3.03e-9, 4e-9])
    line = np.array([0, 0, SUPPLY, SUPPLY, 0, 0])
    found = phases.edges(time, line, SUPPLY, 0, 4e-9)
    assert found == pytest.approx([24e-12, 24e-12], rel=0.01)


def test_runt_is_infinite():
    time = np.arange(0, 2e-9, 1e-12)
    line = 0.7 * ramp_line(time, [(0.5e-9, 1.5e-9)])
    assert all(math.isinf(x) for x in phases.edges(time, line, SUPPLY, 0, 2e-9))


def test_pair_is_on_from_earlier_to_later_crossing():
    time = np.arange(0, 3e-9, 1e-12)
    high = ramp_line(time, [(1.0e-9, 2.0e-9)])
    low = SUPPLY - ramp_line(time, [(0.8e-9, 2.3e-9)])
    (on, off), = phases.pulses(time, high, low, SUPPLY)
    assert on == pytest.approx(0.85e-9, abs=2e-12)
    assert off == pytest.approx(2.35e-9, abs=2e-12)


# WHOLE BENCH

def test_known_figures(tmp_path):
    out = run(tmp_path)
    assert out["missing"] == 0
    assert out["nonoverlap_ns"] == pytest.approx(0.5, abs=0.01)
    assert out["edge_ps"] == pytest.approx(80, abs=3)
    assert out["pr_width_ns"] == pytest.approx(1.2 + 0.04, abs=0.01)
    # PI of chip 0 is shortest with the 55 % clock, from 2.43 ns after its
    # falling edge to 0.39 ns after the next rising edge
    assert out["pi0_width_ns"] == pytest.approx(0.45 * 15.625 + 0.39 - 2.43, abs=0.01)
    assert out["cmp_fall_ns"] == pytest.approx(0.1 + 0.09, abs=0.01)
    # CMP is shortest with the 45 % clock
    assert out["cmp_width_ns"] == pytest.approx(0.45 * 15.625 - 0.2 - 0.5, abs=0.01)
    assert out["reset_residual"] < 1e-3
    assert out["overrun_errors"] == 0
    assert out["steering_errors"] == out["frame_errors"] == out["sequence_errors"] == 0
    assert out["supply_ua"] == pytest.approx(20, rel=1e-3)


@pytest.mark.parametrize("gap, expected", [(0.35e-9, 0.35), (0.6e-9, 0.5)])
def test_smallest_gap_wins_in_both_orders(tmp_path, gap, expected):
    write_bench(tmp_path, {"a": timing(duty=0.45, gap=gap), "b": timing(duty=0.55),
                           "s": timing(overrun=True)})
    out = phases.figures(*phases.read_traces(tmp_path))
    assert out["nonoverlap_ns"] == pytest.approx(expected, abs=0.01)
    write_bench(tmp_path, {"a": timing(duty=0.45), "b": timing(duty=0.55, gap=gap),
                           "s": timing(overrun=True)})
    out = phases.figures(*phases.read_traces(tmp_path))
    assert out["nonoverlap_ns"] == pytest.approx(expected, abs=0.01)


def test_overlap_is_negative(tmp_path):
    out = run(tmp_path, cmp_gap=-0.2e-9)
    assert out["nonoverlap_ns"] == pytest.approx(-0.2, abs=0.01)


def test_pr_shorter_than_its_load_leaves_residual(tmp_path):
    out = run(tmp_path, pr_width=0.3e-9)
    # the load is read 150 ps before PR falls through 90 %, 10 ps into its fall
    assert out["reset_residual"] == pytest.approx(math.exp(-(0.3 - 0.14 - 0.05) / 0.1), rel=0.1)
    assert out["reset_residual"] > 1e-3


def test_missing_cancel_fails(tmp_path):
    out = run(tmp_path, drop_pc=8)
    assert out["missing"] == 1
    assert out["nonoverlap_ns"] == -1
    assert out["edge_ps"] == 1e6


def test_overrun_that_holds_the_frame_is_caught(tmp_path):
    write_bench(tmp_path, {"a": timing(duty=0.45), "b": timing(duty=0.55), "s": timing(overrun=False)})
    out = phases.figures(*phases.read_traces(tmp_path))
    assert out["overrun_errors"] == 2


def test_garbled_file_fails(tmp_path):
    write_bench(tmp_path, plans(), garble=True)
    with pytest.raises(phases.MeasureError):
        phases.read_traces(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(phases.MeasureError):
        phases.read_traces(tmp_path)
    assert phases.main.__module__ == "phases"
