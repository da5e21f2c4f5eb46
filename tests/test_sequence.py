import sequence
import window
from conftest import ROOT

SEQUENCE = ROOT / "tests" / "cases" / "sequence.txt"


def rows():
    lines = SEQUENCE.read_text().splitlines()
    return [tuple(int(field) for field in line.split()) for line in lines[1:]]


def test_sequence_file_is_not_stale():
    assert sequence.main(["--check", str(SEQUENCE)]) == 0


def test_stale_file_is_refused(tmp_path, capsys):
    path = tmp_path / "sequence.txt"
    path.write_text(sequence.sequence_table().replace("\n0 1 0\n", "\n0 0 0\n"))
    assert sequence.main(["--check", str(path)]) == 1
    assert "stale" in capsys.readouterr().err


def test_two_periods_from_chip_zero():
    code = window.m_sequence()
    table = rows()
    assert [row[0] for row in table] == list(range(254))
    assert [row[1] for row in table] == list(code) * 2


def test_frame_in_the_last_chip_of_each_period():
    assert [row[0] for row in rows() if row[2]] == [126, 253]
