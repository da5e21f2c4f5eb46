import pytest

import cpu


def write_log(top, config, bench, run, text):
    folder = top / config / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_sums_each_bench(tmp_path):
    write_log(tmp_path, "norcel", "decision", "tt_1", "x\nngspice CPU seconds: 60\n")
    write_log(tmp_path, "norcel", "decision", "tt_2", "ngspice CPU seconds: 30.5\n")
    write_log(tmp_path, "norcel", "startup", "tt", "ngspice CPU seconds: 2\n")
    seconds, runs, missing = cpu.collect(tmp_path)
    assert seconds[("norcel", "decision")] == pytest.approx(90.5)
    assert seconds[("norcel", "startup")] == pytest.approx(2)
    assert runs[("norcel", "decision")] == 2
    assert not missing


def test_a_run_without_its_time_is_counted_as_missing(tmp_path):
    write_log(tmp_path, "norcel", "decision", "tt_1", "timestep too small\n")
    seconds, runs, missing = cpu.collect(tmp_path)
    assert runs[("norcel", "decision")] == 1
    assert missing[("norcel", "decision")] == 1
    assert seconds[("norcel", "decision")] == 0


def test_no_runs_fails(tmp_path, capsys):
    assert cpu.main(["cpu", str(tmp_path)]) == 1
    assert cpu.main(["cpu", str(tmp_path / "absent")]) == 1
