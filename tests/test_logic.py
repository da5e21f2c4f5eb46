import pytest

import logic

GOOD_LOG = """\
checks = 16564
failures = 0
bench/sequencer_tb.sv:150: $finish called at 32349592 (1ps)
"""


def test_known_good_log():
    assert logic.bench_figure(GOOD_LOG, "failures") == 0


def test_failures_are_counted():
    assert logic.read_figure(GOOD_LOG.replace("failures = 0", "failures = 12"), "failures") == 12


def test_missing_figure_line():
    with pytest.raises(logic.LogicError, match="no 'failures"):
        logic.read_figure(GOOD_LOG.replace("failures = 0\n", ""), "failures")


@pytest.mark.parametrize("value", ["x", "3x", "-1", "1.5", ""])
def test_garbled_number(value):
    with pytest.raises(logic.LogicError):
        logic.read_figure(GOOD_LOG.replace("failures = 0", f"failures = {value}"), "failures")


def test_repeated_figure_line():
    with pytest.raises(logic.LogicError, match="2 'failures'"):
        logic.read_figure(GOOD_LOG + "failures = 0\n", "failures")


def test_bench_without_comparisons():
    with pytest.raises(logic.LogicError, match="no comparison"):
        logic.bench_figure(GOOD_LOG.replace("checks = 16564", "checks = 0"), "failures")


def test_stale_sequence_stops_the_script(tmp_path, monkeypatch, capsys):
    stale = tmp_path / "sequence.txt"
    stale.write_text("0 1 0\n")
    monkeypatch.setattr(logic, "SEQUENCE", stale)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
    assert "stale" in capsys.readouterr().err


def test_missing_tool_stops_the_script(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
    assert "missing tool: iverilog" in capsys.readouterr().err
