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


def write_case(folder, stimulus=1, vout=0.05, da=(0.0, 1.2), db=(0.0, 0.0), current=-0.5e-3, supply=1.2):
    """Traces of one run: da and db give the level before and after the decision."""
    time = np.linspace(0.0, DECIDE + 0.45 * PERIOD, 4001)
    after = time > DECIDE + 0.1 * PERIOD
    outp = np.where(time > CHIP0, 0.04 + vout / 2, 0.0)
    outn = np.where(time > CHIP0, 0.04 - vout / 2, 0.0)
    level_a = np.where(after, da[1], da[0])
    level_b = np.where(after, db[1], db[0])
    columns = []
    for value in (outp, outn, level_a, level_b, np.full_like(time, current)):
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


def test_power_up_state_before_chip_0_is_not_judged(tmp_path):
    write_case(tmp_path, stimulus=1, da=(0.0, 1.2))
    traces = np.loadtxt(tmp_path / "decision.dat")
    before = traces[:, 0] < CHIP0 - PERIOD
    traces[before, 5] = 1.2
    traces[before, 7] = 1.2
    np.savetxt(tmp_path / "decision.dat", traces)
    result = run(tmp_path)
    assert result["held_high"] == 0
    assert result["wrong"] == 0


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
