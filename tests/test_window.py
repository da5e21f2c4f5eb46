import numpy as np
import pytest

from conftest import ROOT
import window

# 15-chip m-sequences with periodic autocorrelation 15 at zero shift, -1 elsewhere
SHORT_CODES = ["101011001000111", "100010011010111"]


def bits(text):
    return np.array([int(c) for c in text])


@pytest.mark.parametrize("text", SHORT_CODES)
def test_no_leak_window_gives_autocorrelation(text):
    code = bits(text)
    outputs = window.offset_outputs(code, a=1.0, gain=1.0)
    assert outputs[0] == pytest.approx(15.0)
    assert np.allclose(outputs[1:], -1.0)


@pytest.mark.parametrize("text", SHORT_CODES)
def test_anti_phase_flips_the_sign(text):
    code = bits(text)
    shares = window.chips(code, 0, polarity=-1)
    assert window.correlate(code, shares, a=1.0, gain=1.0) == pytest.approx(-15.0)


def test_shift_direction():
    code = bits(SHORT_CODES[0])
    stream = window.chips(code, 3)
    assert stream[0] == 2 * code[3] - 1
    assert stream[12] == 2 * code[0] - 1


def test_leak_weighs_the_newest_share_most():
    # One share on each side of equal size: the older keeps a of its weight
    code = np.array([1, 1])
    early = window.correlate(code, np.array([1.0, 0.0]), a=0.5)
    late = window.correlate(code, np.array([0.0, 1.0]), a=0.5)
    assert early == pytest.approx(0.25)
    assert late == pytest.approx(0.5)


def test_lfsr_code():
    code = window.m_sequence()
    assert len(code) == 127
    assert code.sum() == 64
    start = "1111111" "0000001" "0000011" "0000101" "0001"
    assert "".join(map(str, code[: len(start)])) == start


def test_in_phase_output_of_the_ideal_window():
    # 0.543 of the chip amplitude: 54.3 mV at 100 mV
    code = window.m_sequence()
    output = window.correlate(code, window.chips(code, 0), window.share_ratio())
    assert output == pytest.approx(0.543, abs=0.001)


def test_rank_offsets_picks_magnitudes_in_either_order():
    outputs = [9.0, 0.5, -3.0, 2.0, 0.1]
    assert window.rank_offsets(outputs, 2) == [2, 3]
    # reversed off-peak order, peak kept at 0
    assert window.rank_offsets([9.0, 0.1, 2.0, -3.0, 0.5], 2) == [3, 2]


def test_rank_offsets_never_picks_the_peak():
    assert 0 not in window.rank_offsets([-20.0, 1.0, 2.0, 3.0], 3)
