import numpy as np
import pytest

import linearity
from traces import TraceError

PERIOD = 15.625e-9
CHIP0 = 5 * PERIOD
AMPLITUDES = [0.02, 0.06, 0.1, 0.15]


def test_straight_line_has_no_deviation():
    assert linearity.deviation(AMPLITUDES, [0.5 * a + 0.001 for a in AMPLITUDES]) == pytest.approx(0, abs=1e-9)


def test_known_deviation():
    # Points 1, 2, 3, 5 against x = 1 to 4: the fit is 1.3 x - 0.5, and the
    # first point lies 0.2 above its line value of 0.8.
    assert linearity.deviation([1, 2, 3, 4], [1, 2, 3, 5]) == pytest.approx(25.0)


def test_deviation_is_relative_to_the_line():
    # Doubling every output leaves the share unchanged; a bend does not
    bent = [0.010, 0.030, 0.050, 0.070]
    assert linearity.deviation(AMPLITUDES, bent) == pytest.approx(
        linearity.deviation(AMPLITUDES, [2 * v for v in bent])
    )


def test_worst_point_in_either_order():
    outputs = [0.5 * a for a in AMPLITUDES]
    low = list(outputs)
    low[0] *= 1.2
    high = list(outputs)
    high[-1] *= 1.2
    assert linearity.deviation(AMPLITUDES, low) > 5
    assert linearity.deviation(AMPLITUDES[::-1], low[::-1]) == pytest.approx(linearity.deviation(AMPLITUDES, low))
    assert linearity.deviation(AMPLITUDES, high) > 1


def test_too_few_points_fail():
    with pytest.raises(TraceError):
        linearity.deviation([0.1, 0.2], [1, 2])


def write_case(folder, outputs):
    time = np.linspace(0, CHIP0 + 4 * 127 * PERIOD + 0.45 * PERIOD, 8001)
    difference = np.zeros_like(time)
    for i, output in enumerate(outputs):
        # the loads are cleared 3 ns into chip 0
        start = CHIP0 + i * 127 * PERIOD + 3e-9
        difference[(time > start) & (time <= start + 127 * PERIOD)] = output
    outp = 0.04 + difference / 2
    outn = 0.04 - difference / 2
    np.savetxt(folder / "linearity.dat", np.column_stack([time, outp, time, outn]))
    lines = [f"period = {PERIOD}", f"tchip0 = {CHIP0}", "supply = 1.2"]
    lines += [f"amplitude_{i + 1} = {a}" for i, a in enumerate(AMPLITUDES)]
    (folder / "linearity.times").write_text("\n".join(lines) + "\n")


def run(folder):
    names = ["period", "tchip0", "supply"] + [f"amplitude_{i}" for i in range(1, 5)]
    return linearity.figures(
        linearity.read_wrdata(folder / "linearity.dat", ["outp", "outn"]),
        linearity.read_values(folder / "linearity.times", names),
    )


def test_reads_each_period_at_its_end(tmp_path):
    outputs = [0.0108, 0.0325, 0.0543, 0.0815]
    write_case(tmp_path, outputs)
    result = run(tmp_path)
    assert result["vout_3_mv"] == pytest.approx(54.3, rel=1e-3)
    assert result["vout_1_mv"] == pytest.approx(10.8, rel=1e-3)
    assert result["deviation_pct"] < 1


def test_missing_period_fails(tmp_path):
    write_case(tmp_path, [0.01, 0.03, 0.05, 0.08])
    data = np.loadtxt(tmp_path / "linearity.dat")
    np.savetxt(tmp_path / "linearity.dat", data[: len(data) // 2])
    with pytest.raises(TraceError):
        run(tmp_path)


def test_missing_amplitude_fails(tmp_path):
    write_case(tmp_path, [0.01, 0.03, 0.05, 0.08])
    text = (tmp_path / "linearity.times").read_text().replace("amplitude_3 = 0.1\n", "")
    (tmp_path / "linearity.times").write_text(text)
    with pytest.raises(TraceError):
        run(tmp_path)
