import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import startup  # noqa: E402

SCRIPT = ROOT / "bench" / "startup.py"
CASES = ROOT / "tests" / "cases"
TIME = np.linspace(0, 30e-6, 1501)


def write_trace(path, ib, branch, time=TIME):
    data = np.column_stack([time, ib, time, branch])
    np.savetxt(path, data, fmt="%.10e")
    return path


def ramp(points):
    """Piecewise-linear current in amperes from (time in us, current in uA) points."""
    times, values = zip(*points)
    return np.interp(TIME, np.array(times) * 1e-6, np.array(values) * 1e-6)


def result_of(tmp_path, ib, branch):
    return startup.figures(*startup.read_trace(write_trace(tmp_path / "trace.txt", ib, branch)))


def run_script(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          env=env, cwd=ROOT)


# KNOWN ANSWERS

def test_half_way_at_check_time(tmp_path):
    ib = ramp([(0, 0), (10, 0), (20, 10), (30, 10)])
    branch = np.full_like(TIME, 0.05e-6)
    result = result_of(tmp_path, ib, branch)
    assert result["ib_final_ua"] == pytest.approx(10.0, rel=1e-6)
    assert result["settle_error_pct"] == pytest.approx(50.0, rel=1e-4)
    assert result["startup_branch_pct"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("ib_at_check, error", [(8.0, 20.0), (12.0, 20.0), (9.5, 5.0)])
def test_error_is_taken_either_side_of_final(tmp_path, ib_at_check, error):
    ib = ramp([(0, 0), (10, ib_at_check), (16, ib_at_check), (17, 10), (30, 10)])
    result = result_of(tmp_path, ib, np.zeros_like(TIME))
    assert result["settle_error_pct"] == pytest.approx(error, rel=1e-4)


def test_final_value_is_the_last_microsecond(tmp_path):
    ib = ramp([(0, 0), (10, 10), (28.9, 10), (29.0, 12), (30, 12)])
    result = result_of(tmp_path, ib, np.zeros_like(TIME))
    assert result["ib_final_ua"] == pytest.approx(12.0, rel=1e-3)
    assert result["settle_error_pct"] == pytest.approx(100 * 2 / 12, rel=1e-3)


# FAILING BIASES

def test_flat_zero_trace_fails(tmp_path):
    result = result_of(tmp_path, np.zeros_like(TIME), np.zeros_like(TIME))
    assert result["settle_error_pct"] == 100


def test_leakage_only_trace_fails(tmp_path):
    result = result_of(tmp_path, np.full_like(TIME, 2e-9), np.zeros_like(TIME))
    assert result["settle_error_pct"] == 100


def test_swapped_sign_fails(tmp_path):
    ib = -ramp([(0, 0), (10, 10), (30, 10)])
    result = result_of(tmp_path, ib, np.zeros_like(TIME))
    assert result["settle_error_pct"] == 100


@pytest.mark.parametrize("branch_ua", [0.5, -0.5])
def test_branch_left_on_fails(tmp_path, branch_ua):
    ib = ramp([(0, 0), (10, 10), (30, 10)])
    result = result_of(tmp_path, ib, np.full_like(TIME, branch_ua * 1e-6))
    assert result["startup_branch_pct"] == pytest.approx(5.0, rel=1e-6)
    assert result["settle_error_pct"] == 100


def test_branch_just_below_limit_passes(tmp_path):
    ib = ramp([(0, 0), (10, 10), (30, 10)])
    result = result_of(tmp_path, ib, np.full_like(TIME, 0.09e-6))
    assert result["settle_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("final_ua, fails", [(4.0, True), (6.0, False), (19.0, False), (25.0, True)])
def test_final_band_on_both_sides(tmp_path, final_ua, fails):
    ib = ramp([(0, 0), (10, final_ua), (30, final_ua)])
    result = result_of(tmp_path, ib, np.zeros_like(TIME))
    assert (result["settle_error_pct"] == 100) is fails


# TRACES FROM NGSPICE

def test_recorded_typical_cold_trace():
    result = startup.figures(*startup.read_trace(CASES / "startup_tt_cold.txt"))
    assert 9.0 < result["ib_final_ua"] < 11.0
    assert result["settle_error_pct"] < 1
    assert result["startup_branch_pct"] < 1


def test_recorded_disconnected_start_up_fails():
    result = startup.figures(*startup.read_trace(CASES / "startup_disconnected_ss_cold.txt"))
    assert result["settle_error_pct"] > 10


# BAD INPUT

def test_missing_file_fails(tmp_path):
    completed = run_script(str(tmp_path / "absent.txt"))
    assert completed.returncode != 0
    assert "settle_error_pct" not in completed.stdout


def test_empty_file_fails(tmp_path):
    (tmp_path / "trace.txt").write_text("")
    completed = run_script(str(tmp_path / "trace.txt"))
    assert completed.returncode != 0
    assert completed.stdout == ""


def test_garbled_file_fails(tmp_path):
    (tmp_path / "trace.txt").write_text("0 1e-6 0 0\n1e-6 oops 1e-6 0\n")
    completed = run_script(str(tmp_path / "trace.txt"))
    assert completed.returncode != 0
    assert completed.stdout == ""


def test_wrong_columns_fail(tmp_path):
    np.savetxt(tmp_path / "trace.txt", np.column_stack([TIME, TIME]))
    with pytest.raises(startup.TraceError):
        startup.read_trace(tmp_path / "trace.txt")


def test_not_finite_values_fail(tmp_path):
    ib = ramp([(0, 0), (10, 10), (30, 10)])
    ib[700] = np.nan
    with pytest.raises(startup.TraceError):
        startup.read_trace(write_trace(tmp_path / "trace.txt", ib, np.zeros_like(TIME)))


def test_short_trace_fails(tmp_path):
    time = np.linspace(0, 20e-6, 1001)
    path = write_trace(tmp_path / "trace.txt", np.full_like(time, 10e-6), np.zeros_like(time), time)
    with pytest.raises(startup.TraceError):
        startup.read_trace(path)


def test_unequal_time_columns_fail(tmp_path):
    ib = ramp([(0, 0), (10, 10), (30, 10)])
    data = np.column_stack([TIME, ib, TIME * 1.01, np.zeros_like(TIME)])
    np.savetxt(tmp_path / "trace.txt", data)
    with pytest.raises(startup.TraceError):
        startup.read_trace(tmp_path / "trace.txt")


# COMMAND LINE

def test_reads_trace_from_run_folder(tmp_path):
    write_trace(tmp_path / startup.TRACE_NAME, ramp([(0, 0), (10, 10), (30, 10)]), np.zeros_like(TIME))
    completed = run_script(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert completed.returncode == 0
    lines = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert set(lines) == {"settle_error_pct", "ib_final_ua", "startup_branch_pct"}
    assert float(lines["ib_final_ua"]) == pytest.approx(10.0, rel=1e-5)


def test_no_run_folder_fails():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    completed = run_script(env=env)
    assert completed.returncode != 0
