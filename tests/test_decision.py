import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
import decision
from traces import TraceError

PERIOD = 15.625e-9
CHIP0 = 5 * PERIOD
DECIDE = 132 * PERIOD


COMPARE = (DECIDE + 1e-9, DECIDE + 0.5 * PERIOD)


def write_case(
    folder, stimulus=1, vout=0.05, da=(0.0, 1.2), db=(0.0, 0.0), current=-0.5e-3, supply=1.2, compare=COMPARE, settle=0.5e-9
):
    """Traces of one run: da and db give the level before and after the latches settle.

    CMP is high over compare, and the latches change settle after it has fallen.
    """
    time = np.linspace(0.0, DECIDE + 0.5 * PERIOD + 2.5e-9, 40001)
    after = time > compare[1] + settle
    outp = np.where(time > CHIP0, 0.04 + vout / 2, 0.0)
    outn = np.where(time > CHIP0, 0.04 - vout / 2, 0.0)
    level_a = np.where(after, da[1], da[0])
    level_b = np.where(after, db[1], db[0])
    cmp = np.where((time > compare[0]) & (time < compare[1]), supply, 0.0)
    columns = []
    for value in (outp, outn, level_a, level_b, np.full_like(time, current), cmp):
        columns += [time, value]
    np.savetxt(folder / "decision.dat", np.column_stack(columns))
    (folder / "decision.times").write_text(
        f"period = {PERIOD}\ntchip0 = {CHIP0}\ntdecide = {DECIDE}\nsupply = {supply}\nstimulus = {stimulus}\n"
    )


def run(folder):
    traces = decision.read_wrdata(folder / "decision.dat", decision.SIGNALS)
    times = decision.read_values(folder / "decision.times", ["period", "tchip0", "tdecide", "supply", "stimulus"])
    return decision.figures(traces, times)


def test_in_phase_decided(tmp_path):
    write_case(tmp_path, stimulus=1, vout=0.05)
    result = run(tmp_path)
    assert result["vout_mv"] == pytest.approx(50.0, rel=1e-3)
    assert (result["da"], result["db"], result["wrong"]) == (1, 0, 0)


def test_output_sign_follows_the_loads(tmp_path):
    write_case(tmp_path, stimulus=2, vout=-0.03, da=(0, 0), db=(0, 1.2))
    result = run(tmp_path)
    assert result["vout_mv"] == pytest.approx(-30.0, rel=1e-3)
    assert result["wrong"] == 0


def test_swapped_outputs_are_wrong(tmp_path):
    write_case(tmp_path, stimulus=2, da=(0, 1.2), db=(0, 0))
    assert run(tmp_path)["wrong"] == 1
    write_case(tmp_path, stimulus=1, da=(0, 0), db=(0, 1.2))
    assert run(tmp_path)["wrong"] == 1


def test_off_peak_needs_neither(tmp_path):
    write_case(tmp_path, stimulus=4, da=(0, 0), db=(0, 0))
    assert run(tmp_path)["wrong"] == 0
    write_case(tmp_path, stimulus=4, da=(0, 0), db=(0, 1.2))
    assert run(tmp_path)["wrong"] == 1


def test_both_high_is_wrong(tmp_path):
    write_case(tmp_path, stimulus=1, da=(0, 1.2), db=(0, 1.2))
    assert run(tmp_path)["wrong"] == 1


def test_latch_high_before_the_decision_is_wrong(tmp_path):
    write_case(tmp_path, stimulus=1, da=(1.2, 1.2))
    result = run(tmp_path)
    assert result["held_high"] == 1
    assert result["wrong"] == 1


def test_one_latch_high_before_chip_0_is_not_judged(tmp_path):
    write_case(tmp_path, stimulus=1, da=(0.0, 1.2))
    traces = np.loadtxt(tmp_path / "decision.dat")
    before = traces[:, 0] < CHIP0 - PERIOD
    traces[before, 7] = 1.2
    np.savetxt(tmp_path / "decision.dat", traces)
    result = run(tmp_path)
    assert result["held_high"] == 0
    assert result["wrong"] == 0


def test_read_one_nanosecond_after_compare_ends(tmp_path):
    # Latches that settle 0.5 ns after CMP falls are read; 1.5 ns after are not
    write_case(tmp_path, stimulus=1, settle=0.5e-9)
    result = run(tmp_path)
    assert result["da"] == 1
    assert result["compare_end_ns"] == pytest.approx(0.5 * PERIOD * 1e9, abs=0.06)
    write_case(tmp_path, stimulus=1, settle=1.5e-9)
    assert run(tmp_path)["da"] == 0


def test_compare_end_follows_cmp(tmp_path):
    late = (DECIDE + 2e-9, DECIDE + 0.5 * PERIOD + 1e-9)
    write_case(tmp_path, compare=late)
    assert run(tmp_path)["compare_end_ns"] == pytest.approx(0.5 * PERIOD * 1e9 + 1.0, abs=0.06)
    early = (DECIDE + 1e-9, DECIDE + 3e-9)
    write_case(tmp_path, compare=early)
    assert run(tmp_path)["compare_end_ns"] == pytest.approx(3.0, abs=0.06)


def test_missing_compare_fails(tmp_path):
    write_case(tmp_path, compare=(0.0, 0.0))
    with pytest.raises(TraceError):
        run(tmp_path)


def test_compare_too_late_to_read_fails(tmp_path):
    # CMP falls 0.5 ns before the trace ends, so there is no read 1 ns after it
    end = DECIDE + 0.5 * PERIOD + 2.5e-9
    write_case(tmp_path, compare=(DECIDE + 1e-9, end - 0.5e-9))
    with pytest.raises(TraceError):
        run(tmp_path)


def test_both_high_at_power_up_is_wrong(tmp_path):
    # Both latches high during the supply ramp count, before chip 0 as well
    write_case(tmp_path, stimulus=1, da=(0.0, 1.2))
    traces = np.loadtxt(tmp_path / "decision.dat")
    ramp = traces[:, 0] < 20e-9
    traces[ramp, 5] = 1.2
    traces[ramp, 7] = 1.2
    np.savetxt(tmp_path / "decision.dat", traces)
    result = run(tmp_path)
    assert result["both_high"] == 1
    assert result["held_high"] == 0
    assert result["wrong"] == 1


def test_power(tmp_path):
    # 0.5 mA from 1.2 V is 0.6 mW; a factor of two or a lost sign shows
    write_case(tmp_path, current=-0.5e-3, supply=1.2)
    assert run(tmp_path)["power_mw"] == pytest.approx(0.6, rel=1e-6)
    write_case(tmp_path, current=-1.0e-3, supply=1.08)
    assert run(tmp_path)["power_mw"] == pytest.approx(1.08, rel=1e-6)


def test_missing_trace_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "decision.dat").unlink()
    with pytest.raises(TraceError):
        run(tmp_path)


def test_garbled_trace_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "decision.dat").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(TraceError):
        run(tmp_path)


def test_short_trace_fails(tmp_path):
    write_case(tmp_path)
    data = np.loadtxt(tmp_path / "decision.dat")
    np.savetxt(tmp_path / "decision.dat", data[: len(data) // 2])
    with pytest.raises(TraceError):
        run(tmp_path)


def test_unknown_stimulus_fails(tmp_path):
    write_case(tmp_path, stimulus=9)
    with pytest.raises(TraceError):
        run(tmp_path)


def test_command_exits_nonzero_without_traces(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "bench" / "decision.py")],
        env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "wrong" not in result.stdout
