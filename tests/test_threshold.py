import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
import threshold
from traces import TraceError

PERIOD = 15.625e-9
START = 1e-6
NSET, NRAMP, NSKIP = 4, 10, 2
FIRST_A = NSET + NSKIP
FIRST_B = NSET + NRAMP + 1 + NSET + NSKIP
CHIPS = 2 * (NSET + NRAMP + 1)
POINTS = 50


def chip_grid():
    offsets = np.linspace(0.0, PERIOD, POINTS, endpoint=False)
    return np.concatenate([START + chip * PERIOD + offsets for chip in range(CHIPS)] + [[START + CHIPS * PERIOD]])


def write_case(folder, ramp_a=(10e-3, 2e-3), ramp_b=(6e-3, 3e-3), high_a=7, high_b=5,
               kick=(30e-3, 50e-3), stray=None, swap_loads=False, supply=1.2):
    """Windows with linear differentials; the tested latch is high from evaluation high_x on."""
    time = chip_grid()
    chip = np.minimum(((time - START) // PERIOD).astype(int), CHIPS - 1)
    phase = time - START - chip * PERIOD
    outp = np.full_like(time, 25e-3)
    outn = np.full_like(time, 25e-3)
    da = np.zeros_like(time)
    db = np.zeros_like(time)

    index_a = chip - FIRST_A
    in_a = (index_a >= 0) & (index_a <= NRAMP - NSKIP)
    outp[in_a] += ramp_a[0] + ramp_a[1] * index_a[in_a]
    decided_a = in_a & ((index_a > high_a) | ((index_a == high_a) & (phase > 3e-9)))
    da[decided_a] = supply

    index_b = chip - FIRST_B
    in_b = (index_b >= 0) & (index_b <= NRAMP - NSKIP)
    outn[in_b] += ramp_b[0] + ramp_b[1] * index_b[in_b]
    decided_b = in_b & ((index_b > high_b) | ((index_b == high_b) & (phase > 3e-9)))
    db[decided_b] = supply

    if stray is not None:
        name, evaluation = stray
        target = db if name == "db" else da
        target[chip == evaluation] = supply

    vthp = np.full_like(time, 48e-3)
    vthn = np.full_like(time, 24e-3)
    spike = (chip == FIRST_A) & (phase > 1.5e-9) & (phase < 2.5e-9)
    vthp[spike] += kick[0]
    vthn[spike] += kick[1]

    if swap_loads:
        outp, outn = outn, outp
    columns = []
    for value in (outp, outn, da, db, vthp, vthn):
        columns += [time, value]
    np.savetxt(folder / "threshold.dat", np.column_stack(columns))
    (folder / "threshold.times").write_text(
        f"period = {PERIOD}\ntstart = {START}\nnset = {NSET}\nnramp = {NRAMP}\n"
        f"nskip = {NSKIP}\nsupply = {supply}\n")


def run(folder):
    return threshold.measure(folder)


def test_known_trip_points(tmp_path):
    write_case(tmp_path)
    result = run(tmp_path)
    assert result["trip_a_mv"] == pytest.approx(23.0, abs=1e-9)
    assert result["trip_b_mv"] == pytest.approx(19.5, abs=1e-9)
    assert result["cm_a_mv"] == pytest.approx(36.5, abs=1e-9)
    assert result["cm_b_mv"] == pytest.approx(34.75, abs=1e-9)
    assert result["stray_decisions"] == 0


def test_steeper_ramp_moves_the_trip(tmp_path):
    write_case(tmp_path, ramp_a=(10e-3, 4e-3))
    assert run(tmp_path)["trip_a_mv"] == pytest.approx(36.0, abs=1e-9)


def test_larger_step_and_kick_in_both_orders(tmp_path):
    write_case(tmp_path, ramp_a=(10e-3, 2e-3), ramp_b=(6e-3, 3e-3), kick=(30e-3, 50e-3))
    first = run(tmp_path)
    write_case(tmp_path, ramp_a=(10e-3, 3e-3), ramp_b=(6e-3, 2e-3), high_a=5, high_b=7, kick=(50e-3, 30e-3))
    second = run(tmp_path)
    for result in (first, second):
        assert result["step_mv"] == pytest.approx(3.0, abs=1e-9)
        assert result["kickback_ref_mv"] == pytest.approx(50.0, abs=1e-9)


def test_stray_decisions_are_counted(tmp_path):
    write_case(tmp_path, stray=("db", FIRST_A + 2))
    assert run(tmp_path)["stray_decisions"] == 1
    write_case(tmp_path, stray=("da", FIRST_B + 1))
    assert run(tmp_path)["stray_decisions"] == 1


def test_swapped_loads_fail(tmp_path):
    write_case(tmp_path, swap_loads=True)
    with pytest.raises(TraceError):
        run(tmp_path)


def test_latch_that_never_trips_fails(tmp_path):
    write_case(tmp_path, high_a=99)
    with pytest.raises(TraceError):
        run(tmp_path)


def test_latch_high_from_the_start_fails(tmp_path):
    write_case(tmp_path, high_b=0)
    with pytest.raises(TraceError):
        run(tmp_path)


def test_missing_trace_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "threshold.dat").unlink()
    with pytest.raises(TraceError):
        run(tmp_path)


def test_garbled_trace_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "threshold.dat").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(TraceError):
        run(tmp_path)


def test_short_trace_fails(tmp_path):
    write_case(tmp_path)
    data = np.loadtxt(tmp_path / "threshold.dat")
    np.savetxt(tmp_path / "threshold.dat", data[: len(data) // 2])
    with pytest.raises(TraceError):
        run(tmp_path)


def test_missing_time_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "threshold.times").write_text(f"period = {PERIOD}\ntstart = {START}\n")
    with pytest.raises(TraceError):
        run(tmp_path)


def test_command_exits_nonzero_without_traces(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "bench" / "threshold.py")],
        env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "trip_a_mv" not in result.stdout
