import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
import margins
from traces import TraceError

FIGURES = {"offset": "offset_mv", "followers": "follower_offset_mv", "bias": "ib_ua"}


def write_runs(root, bench, corner, values, extra=""):
    folder = root / f"margins.sim.{bench}" / "spec" / bench
    for number, value in enumerate(values, start=1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.log").write_text(
            f"ib_mean             =  9.8e-06 from=  2.5e-06 to=  3e-06\n{extra}"
            f"{FIGURES[bench]} = {value}\nNote: Simulation executed from .control section\n")


def write_all(root, offsets=(1.0, 2.0, 3.0), followers=(-2.0, 0.0, 2.0), ib=(9.0, 10.0, 11.0)):
    for corner in margins.CORNERS:
        write_runs(root, "offset", corner, offsets)
        write_runs(root, "followers", corner, followers)
        write_runs(root, "bias", corner, ib)


def test_known_mean_and_sigma(tmp_path):
    write_all(tmp_path)
    table = margins.summary(tmp_path, 3)
    assert table["offset", "tt"]["mean"] == pytest.approx(2.0)
    assert table["offset", "tt"]["sigma"] == pytest.approx(1.0)
    assert table["followers", "ss_cold"]["sigma"] == pytest.approx(2.0)
    assert table["bias", "ff_hot"]["mean"] == pytest.approx(10.0)


def test_sigma_doubles_with_the_spread(tmp_path):
    write_all(tmp_path, offsets=(0.0, 2.0, 4.0))
    assert margins.summary(tmp_path, 3)["offset", "tt"]["sigma"] == pytest.approx(2.0)


def test_extremes_in_both_orders(tmp_path):
    write_all(tmp_path, offsets=(-3.0, 5.0, 1.0))
    first = margins.summary(tmp_path, 3)["offset", "tt"]
    write_all(tmp_path, offsets=(5.0, -3.0, 1.0))
    second = margins.summary(tmp_path, 3)["offset", "tt"]
    for row in (first, second):
        assert (row["least"], row["greatest"]) == (-3.0, 5.0)


def test_decision_sigma_adds_the_surviving_follower_share(tmp_path):
    write_all(tmp_path, offsets=(0.0, 3.0, 6.0), followers=(-100.0, 0.0, 100.0))
    table = margins.summary(tmp_path, 3)
    share = (200 / 201) ** 63 / 201
    assert table["decision", "tt"] == pytest.approx(math.hypot(3.0, 100.0 * share))
    assert share == pytest.approx(0.00363, rel=1e-2)


def test_last_printed_value_counts(tmp_path):
    write_all(tmp_path)
    write_runs(tmp_path, "offset", "tt", (1.0, 2.0, 3.0), extra="offset_mv = 50\n")
    assert margins.summary(tmp_path, 3)["offset", "tt"]["mean"] == pytest.approx(2.0)


def test_missing_sample_fails(tmp_path):
    write_all(tmp_path)
    with pytest.raises(TraceError):
        margins.summary(tmp_path, 4)


def test_failed_search_fails(tmp_path):
    write_all(tmp_path, offsets=(1.0, 999, 3.0))
    with pytest.raises(TraceError):
        margins.summary(tmp_path, 3)


def test_garbled_figure_fails(tmp_path):
    write_all(tmp_path)
    log = tmp_path / "margins.sim.bias" / "spec" / "bias" / "tt_sample_2" / "run.log"
    log.write_text("ib_ua = nine\n")
    with pytest.raises(TraceError):
        margins.summary(tmp_path, 3)


def test_absent_figure_fails(tmp_path):
    write_all(tmp_path)
    log = tmp_path / "margins.sim.followers" / "spec" / "followers" / "ff_hot_sample_1" / "run.log"
    log.write_text("Error: timestep too small\n")
    with pytest.raises(TraceError):
        margins.summary(tmp_path, 3)


def test_command_exits_nonzero_without_runs(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "margins.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "sigma" not in result.stdout


def test_command_prints_the_table(tmp_path):
    write_all(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "margins.py"), str(tmp_path), "--samples", "3"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if line.startswith("comparator offset")]
    assert len(lines) == 3
    assert np.allclose([float(word) for word in lines[0].split()[-4:]], [2.0, 1.0, 1.0, 3.0])
