import json
from dataclasses import replace

import numpy as np
import pytest

from conftest import ROOT
import blocks
import check
import correlator
import offsets
import window

SHORT_CODES = ["101011001000111", "100010011010111"]


def bits(text):
    return np.array([int(c) for c in text])


def ideal(**changes):
    """Parameters of the ideal window, a = 200/201, with no pedestal, offset or noise."""
    values = dict(
        follower_gain=1.0,
        follower_offset=0.0,
        follower_square=0.0,
        follower_cube=0.0,
        load_f=200e-15,
        plate_f=1e-15,
        parasitic_f=0.0,
        transfer_p=1.0,
        transfer_n=1.0,
        pedestal_p=0.0,
        pedestal_n=0.0,
        share_square=0.0,
        share_cube=0.0,
        settle_p=0.0,
        settle_n=0.0,
        settle_ratio_p=0.0,
        settle_ratio_n=0.0,
        drift=0.0,
        drift_ratio=0.0,
        drift_square=0.0,
        drift_cube=0.0,
        reset_ratio=0.0,
        reset_p=0.0,
        reset_n=0.0,
        share_noise=0.0,
        reset_noise=0.0,
        trip_a=0.024,
        trip_b=0.024,
        nominal_trip_a=0.024,
        nominal_trip_b=0.024,
        trip_common=0.0,
        trip_slope=0.0,
        offset_sigma=0.0,
    )
    values.update(changes)
    return correlator.Parameters(**values)


def leakless():
    # a within 1e-9 of 1, so each load is the plain sum of its shares times 1 - a
    return ideal(load_f=1e6, plate_f=1e-3)


# WINDOW


@pytest.mark.parametrize("text", SHORT_CODES)
def test_leakless_model_gives_the_autocorrelation(text):
    code = bits(text)
    params = leakless()
    outp, outn = correlator.period(params, code, correlator.streams(code, range(15)), periods=1)
    sums = (outp - outn) / (1 - params.ratio)
    assert sums[0] == pytest.approx(15.0, abs=1e-5)
    assert np.allclose(sums[1:], -1.0, atol=1e-5)


@pytest.mark.parametrize("text", SHORT_CODES)
def test_anti_phase_gives_minus_the_autocorrelation(text):
    code = bits(text)
    params = leakless()
    outp, outn = correlator.period(params, code, correlator.streams(code, [0], polarity=-1), periods=1)
    assert (outp[0] - outn[0]) / (1 - params.ratio) == pytest.approx(-15.0, abs=1e-5)


def test_stream_direction():
    code = bits(SHORT_CODES[0])
    stream = correlator.streams(code, [3])[0]
    assert stream[0] == 2 * code[3] - 1
    assert stream[12] == 2 * code[0] - 1


def test_model_matches_the_ideal_window():
    code = window.m_sequence()
    params = ideal()
    outp, outn = correlator.period(params, code, correlator.streams(code, [0, 1, 56]), periods=1)
    expected = [window.correlate(code, window.chips(code, k), params.ratio) for k in (0, 1, 56)]
    assert np.allclose(outp - outn, expected, rtol=1e-9, atol=1e-12)
    assert (outp - outn)[0] == pytest.approx(0.543, abs=0.001)


def test_full_reset_residual_gives_the_two_period_sum():
    # With r = 1 the second period starts where the first ended, so two
    # periods equal one window over the code repeated twice.
    code = window.m_sequence()
    params = ideal(reset_ratio=1.0)
    stream = correlator.streams(code, [0])
    outp, outn = correlator.period(params, code, stream, periods=2)
    twice = np.concatenate([code, code])
    once_p, once_n = correlator.period(ideal(), twice, np.concatenate([stream, stream], axis=1), periods=1)
    assert outp[0] - outn[0] == pytest.approx(once_p[0] - once_n[0], rel=1e-12)
    single_p, single_n = correlator.period(ideal(), code, stream, periods=1)
    assert outp[0] - outn[0] != pytest.approx(single_p[0] - single_n[0], rel=1e-3)


def test_zero_reset_residual_forgets_the_last_period():
    code = window.m_sequence()
    stream = correlator.streams(code, [0])
    two = correlator.period(ideal(), code, stream, periods=2)
    one = correlator.period(ideal(), code, stream, periods=1)
    assert two[0][0] - two[1][0] == pytest.approx(one[0][0] - one[1][0], rel=1e-12)


def test_pedestal_of_one_side_shifts_the_output_by_its_weight():
    code = window.m_sequence()
    base = correlator.period(ideal(), code, np.zeros((1, 127)), periods=1)
    shifted = correlator.period(ideal(pedestal_p=0.01), code, np.zeros((1, 127)), periods=1)
    a = ideal().ratio
    # Each P share decays once for every later P share
    later = np.cumsum(code[::-1])[::-1] - code
    weight = sum(a ** later[n] for n in range(127) if code[n]) * (1 - a)
    assert (shifted[0] - shifted[1] - base[0] + base[1])[0] == pytest.approx(0.01 * weight, rel=1e-9)


# DECISIONS


def off_peak(params):
    code = window.m_sequence()
    offsets_, outputs, wrong = correlator.offsets_case(params, 0.1)
    return offsets_, outputs, wrong


def test_known_offset_moves_exactly_one_decision():
    # B sees -output. Its trip is set halfway between the two most negative
    # off-peak outputs of the in-phase polarity, then moved by a known offset.
    params = ideal(trip_b=0.05, nominal_trip_b=0.05, trip_a=0.05, nominal_trip_a=0.05)
    _, outputs, wrong = off_peak(params)
    assert not wrong.any()
    both = np.sort(np.abs(np.concatenate([outputs, -outputs])))[::-1]
    first, second = both[0], both[2]
    assert first > second
    between = (first + second) / 2
    params = replace(params, trip_b=between, nominal_trip_b=between, trip_a=0.05, nominal_trip_a=0.05)
    _, _, wrong = off_peak(params)
    assert np.count_nonzero(wrong) == 1


def test_adverse_offset_is_three_sigma_from_the_nominal_trip():
    params = ideal(trip_a=0.030, nominal_trip_a=0.024, offset_sigma=0.002)
    assert params.threshold("a", 0.0) == pytest.approx(0.030)
    assert params.threshold("a", 0.0, adverse=True) == pytest.approx(0.018)


def test_threshold_follows_the_common_mode_slope():
    params = ideal(trip_common=0.03, trip_slope=0.1)
    assert params.threshold("b", 0.05) == pytest.approx(0.024 + 0.002)
    assert params.threshold("b", 0.01) == pytest.approx(0.024 - 0.002)


def test_adverse_sigma_turns_a_passing_case_into_a_failure():
    params = ideal(trip_a=0.05, trip_b=0.05, nominal_trip_a=0.005, nominal_trip_b=0.005, offset_sigma=0.0)
    assert not off_peak(params)[2].any()
    # 3 sigma brings the trip from 5 mV to 1.4 mV, below offset 1 at 1.77 mV
    params = replace(params, offset_sigma=0.0012)
    assert off_peak(params)[2].any()


# GOLD FAMILY


def test_decimation_by_five_is_a_preferred_pair():
    code = window.m_sequence()
    partner = correlator.decimate(code, 5)
    assert partner.sum() == 64
    assert correlator.cross_correlation_values(code, partner) == {-17, -1, 15}
    assert correlator.cross_correlation_values(partner, partner) == {127, -1}


def test_gold_family_has_128_other_codes():
    family = correlator.gold_family()
    assert family.shape == (128, 127)
    code = window.m_sequence()
    for other in family[1:]:
        assert correlator.cross_correlation_values(code, other) <= {-17, -1, 15}


def test_ideal_interferer_is_near_16_percent():
    params = ideal(trip_a=0.05, trip_b=0.05, nominal_trip_a=0.05, nominal_trip_b=0.05)
    largest, wrong, worst = correlator.interferer_case(params, 0.1)
    peak = np.subtract(*correlator.in_phase(params, 0.1))
    assert largest == pytest.approx(0.0086, abs=0.0001)
    assert 100 * largest / peak == pytest.approx(15.8, abs=0.1)
    assert wrong == 0


def test_interferer_failures_are_counted_in_both_polarities():
    params = ideal(trip_a=0.006, trip_b=0.006, nominal_trip_a=0.006, nominal_trip_b=0.006)
    _, wrong_low, _ = correlator.interferer_case(params, 0.1)
    params = replace(params, trip_b=0.05, nominal_trip_b=0.05)
    _, wrong_a, _ = correlator.interferer_case(params, 0.1)
    assert 0 < wrong_a < wrong_low


# PARAMETERS


def test_parameters_round_trip():
    params = ideal(pedestal_p=0.1)
    assert correlator.Parameters.from_json(params.to_json()) == params


def test_missing_parameter_fails():
    values = json.loads(ideal().to_json())
    del values["transfer_n"]
    with pytest.raises(ValueError, match="transfer_n"):
        correlator.Parameters.from_json(json.dumps(values))


def test_garbled_parameter_fails():
    values = json.loads(ideal().to_json())
    values["load_f"] = "ten"
    with pytest.raises(ValueError, match="load_f"):
        correlator.Parameters.from_json(json.dumps(values))
    values["load_f"] = float("nan")
    with pytest.raises(ValueError, match="load_f"):
        correlator.Parameters.from_json(json.dumps(values))


# BLOCK RESULTS


def test_values_file_is_read(tmp_path):
    path = tmp_path / "statics.values"
    path.write_text("load_f = 1.1e-11\nreset_noise_v = 1.7E-05\n")
    assert blocks.read_values(path, ["load_f", "reset_noise_v"]) == {"load_f": 1.1e-11, "reset_noise_v": 1.7e-05}


@pytest.mark.parametrize(
    "text, message",
    [
        ("load_f = \n", "unreadable"),
        ("load_f = 1e-11\nreset_noise_v = abc\n", "not a number"),
        ("load_f = 1e-11\n", "no reset_noise_v"),
        ("load_f = nan\nreset_noise_v = 1\n", "not finite"),
    ],
)
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "statics.values"
    path.write_text(text)
    with pytest.raises(blocks.BlockError, match=message):
        blocks.read_values(path, ["load_f", "reset_noise_v"])


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_values(tmp_path / "statics.values", ["load_f"])
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_table(tmp_path / "shares.dat", ["outp"])


def test_short_table_fails(tmp_path):
    path = tmp_path / "shares.dat"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(blocks.BlockError, match="expected 3 vectors"):
        blocks.read_table(path, ["outp", "outn", "pip"])


def test_follower_line():
    x = np.linspace(-0.15, 0.15, 31)
    table = {"x": x, "sfp": 0.75 + 0.48 * x + 0.001 - 0.2 * x**3, "sfn": 0.75 - 0.48 * x}
    follower = blocks.followers(table)
    assert follower["gain"] == pytest.approx(0.96)
    assert follower["offset"] == pytest.approx(0.001)
    assert follower["cube"] == pytest.approx(-0.2)
    assert follower["square"] == pytest.approx(0.0, abs=1e-9)
    assert follower["level"] == pytest.approx(0.7505)


def test_follower_bend_lowers_the_in_phase_output():
    code = window.m_sequence()
    stream = 0.15 * correlator.streams(code, [0])
    straight = np.subtract(*correlator.period(ideal(), code, stream))
    bent = np.subtract(*correlator.period(ideal(follower_cube=-2.0), code, stream))
    # -2 x^3 at 150 mV takes 6.75 mV from each 150 mV share, 4.5 %
    assert bent[0] / straight[0] == pytest.approx(1 - 0.045, rel=1e-9)


def test_follower_sweep_of_the_wrong_sign_fails():
    x = np.linspace(-0.15, 0.15, 31)
    table = {"x": x, "sfp": 0.75 - 0.48 * x, "sfn": 0.75 + 0.48 * x}
    with pytest.raises(blocks.BlockError, match="gain"):
        blocks.followers(table)


def plate_values(sampling, parasitic_a, parasitic_b, frequency=1e6):
    capacitance = np.array([[sampling + parasitic_a, -sampling], [-sampling, sampling + parasitic_b]])
    impedance = np.linalg.inv(1j * 2 * np.pi * frequency * capacitance)
    values = {}
    for (row, column), name in {(0, 0): "aa", (1, 0): "ba", (0, 1): "ab", (1, 1): "bb"}.items():
        values[f"plate_{name}_re"] = impedance[row, column].real
        values[f"plate_{name}_im"] = impedance[row, column].imag
    return values


def test_plate_capacitances_from_the_impedance_matrix():
    plates = blocks.plate_capacitances(plate_values(55e-15, 6e-15, 17e-15))
    assert plates["sampling_f"] == pytest.approx(55e-15)
    assert plates["parasitic_f"] == pytest.approx(6e-15)
    assert plates["plate_f"] == pytest.approx(61e-15)


def test_plate_capacitances_with_the_plates_exchanged_differ():
    plates = blocks.plate_capacitances(plate_values(55e-15, 17e-15, 6e-15))
    assert plates["parasitic_f"] == pytest.approx(17e-15)


def synthetic_shares(vdd=1.2, pedestal_p=0.110, pedestal_n=0.111, transfer=1.08, gain=0.97, a=0.995, swap=False,
                     settle=(0.0, 0.0), ratio=(0.5, 0.5), drift=0.0, drift_ratio=0.0, square=0.0, cube=0.0):
    """Loads and CMP of the shares transient with known figures.

    PC rises at 0.55 of every chip, each share lands 1 ns later with the
    load's settling and drift, and CMP rises early in the frame chip.
    """
    period, chip0 = blocks.PERIOD, blocks.START + blocks.PERIOD
    last = len(blocks.CODE) - 1
    time = np.arange(0.0, chip0 + last * period + 0.7 * period, 0.02e-9)
    cmp = np.zeros_like(time)
    pc = np.zeros_like(time)
    pr = np.zeros_like(time)
    for chip in range(len(blocks.CODE)):
        rise = chip0 + (chip + 0.55) * period
        pc[(time > rise) & (time < rise + 4e-9)] = vdd
    strobe = chip0 + last * period + 1.2e-9
    cmp[(time > strobe) & (time < strobe + 1.6e-9)] = vdd
    pr[(time > strobe + 2.2e-9) & (time < strobe + 5.6e-9)] = vdd
    outp = np.full_like(time, -0.0017)
    outn = np.full_like(time, -0.0016)
    level = {"p": -0.0017, "n": -0.0016}
    steps = {"p": settle[0], "n": settle[1]}
    ratios = {"p": ratio[0], "n": ratio[1]}
    for chip, (bit, x) in enumerate(zip(blocks.CODE[:-1], blocks.INPUT)):
        share_time = chip0 + (chip + 0.55) * period + 1e-9
        side = ("n" if bit else "p") if swap else ("p" if bit else "n")
        pedestal = pedestal_p if side == "p" else pedestal_n
        swing = gain * x
        level[side] = a * level[side] + (1 - a) * (transfer * swing + pedestal + square * swing**2 + cube * swing**3)
        for load, trace in (("p", outp), ("n", outn)):
            level[load] += steps[load] + drift - drift_ratio * level[load]
            steps[load] *= ratios[load]
            trace[time > share_time] = level[load]
    after = strobe + 3e-9
    outp[time > after] = -0.0017
    outn[time > after] = -0.0016
    return {"x": time, "outp": outp, "outn": outn, "cmp": cmp, "pc": pc, "pr": pr}


def line(x):
    return 0.97 * x


def test_share_figures_recover_the_pedestals_and_transfer():
    a = 0.995
    plate_f = 61e-15
    load_f = plate_f * a / (1 - a)
    figures = blocks.share_figures(synthetic_shares(a=a), 1.2, line, plate_f, load_f)
    assert figures["transfer_p"] == pytest.approx(1.08, rel=1e-6)
    assert figures["transfer_n"] == pytest.approx(1.08, rel=1e-6)
    assert figures["pedestal_p"] == pytest.approx(0.110, rel=1e-6)
    assert figures["pedestal_n"] == pytest.approx(0.111, rel=1e-6)
    assert figures["share_square"] == pytest.approx(0.0, abs=1e-6)
    assert figures["share_cube"] == pytest.approx(0.0, abs=1e-5)
    assert figures["settle_p"] == pytest.approx(0.0, abs=1e-12)
    assert figures["reset_p"] == pytest.approx(-0.0017)
    assert figures["reset_width"] == pytest.approx(3.4e-9, abs=0.05e-9)


def test_share_figures_take_each_loads_settling_out():
    # 50 uV of settling in chip 2 is 10 mV of a share at a = 0.995
    a = 0.995
    plate_f = 61e-15
    load_f = plate_f * a / (1 - a)
    table = synthetic_shares(a=a, settle=(-60e-6, -90e-6), ratio=(0.7, 0.8), drift=1e-6, drift_ratio=2e-4)
    figures = blocks.share_figures(table, 1.2, line, plate_f, load_f, drift=1e-6, drift_ratio=2e-4)
    assert figures["pedestal_p"] == pytest.approx(0.110, abs=2e-6)
    assert figures["pedestal_n"] == pytest.approx(0.111, abs=2e-6)
    assert figures["transfer_p"] == pytest.approx(1.08, rel=1e-4)
    assert figures["transfer_n"] == pytest.approx(1.08, rel=1e-4)
    assert figures["settle_p"] == pytest.approx(-60e-6, rel=1e-3)
    assert figures["settle_n"] == pytest.approx(-90e-6, rel=1e-3)
    assert figures["settle_ratio_p"] == pytest.approx(0.7)
    assert figures["settle_ratio_n"] == pytest.approx(0.8)


def test_share_figures_see_loads_exchanged():
    a = 0.995
    plate_f = 61e-15
    load_f = plate_f * a / (1 - a)
    figures = blocks.share_figures(
        synthetic_shares(a=a, transfer=1.0, swap=True, pedestal_p=0.0, pedestal_n=0.0), 1.2, line, plate_f, load_f
    )
    # The shares land on the idle load, which then looks like one that
    # settles by whole shares
    assert abs(figures["transfer_p"] - 1.0) > 0.1
    assert abs(figures["settle_p"]) > 5e-5


def test_share_figures_recover_the_bend():
    # A compressive cube of -0.3 /V^2 takes 0.7 % off a share at 150 mV
    a = 0.995
    plate_f = 61e-15
    load_f = plate_f * a / (1 - a)
    table = synthetic_shares(a=a, square=0.04, cube=-0.3, settle=(-60e-6, -90e-6), ratio=(0.7, 0.8))
    figures = blocks.share_figures(table, 1.2, line, plate_f, load_f)
    assert figures["share_square"] == pytest.approx(0.04, rel=1e-3)
    assert figures["share_cube"] == pytest.approx(-0.3, rel=1e-3)
    assert figures["transfer_p"] == pytest.approx(1.08, rel=1e-5)
    assert figures["pedestal_n"] == pytest.approx(0.111, abs=2e-6)


def test_share_bend_compresses_the_in_phase_output():
    code = window.m_sequence()
    stream = correlator.streams(code, [0])
    straight = [np.subtract(*correlator.period(ideal(), code, level * stream))[0] / level for level in (0.02, 0.15)]
    bent = [np.subtract(*correlator.period(ideal(share_cube=-0.3), code, level * stream))[0] / level for level in (0.02, 0.15)]
    assert straight[1] == pytest.approx(straight[0], rel=1e-9)
    # The cube takes 0.3 x 0.15^2 = 0.68 % more at 150 mV than at 20 mV
    assert bent[1] / bent[0] == pytest.approx(1 - 0.3 * (0.15**2 - 0.02**2), rel=1e-3)


def test_leakage_from_the_held_levels():
    # The load gains 1 nA at 0 V and loses 100 nS of its level, less 20 uS/V
    # of its square; the source also feeds the hold's current
    levels = blocks.LEAK_LEVELS
    values = {f"leak_{i}_a": -1e-9 + 1e-7 * v - 2e-5 * v * v + v / 1e9 for i, v in enumerate(levels)}
    figures = blocks.leakage(values, 10e-12)
    scale = blocks.PERIOD / 10e-12
    assert figures["drift"] == pytest.approx(1e-9 * scale)
    assert figures["drift_ratio"] == pytest.approx(1e-7 * scale)
    assert figures["drift_square"] == pytest.approx(-2e-5 * scale)
    assert figures["drift_cube"] == pytest.approx(0.0, abs=1e-9 * scale)


def test_leakage_pulls_a_load_toward_zero():
    code = window.m_sequence()
    stream = correlator.streams(code, [0])
    plain = np.subtract(*correlator.period(ideal(), code, 0.1 * stream))[0]
    leaky = np.subtract(*correlator.period(ideal(drift_ratio=1e-3), code, 0.1 * stream))[0]
    assert 0 < leaky < plain


def test_geometric_fit():
    first, ratio = blocks.geometric_fit([1, 3, 7, 9], [-50e-6 * 0.6**k for k in (1, 3, 7, 9)])
    assert first == pytest.approx(-50e-6, rel=1e-6)
    assert ratio == pytest.approx(0.6)


def test_share_figures_need_every_cancel_phase():
    table = synthetic_shares()
    table["pc"][table["x"] > blocks.START + 4 * blocks.PERIOD] = 0.0
    with pytest.raises(blocks.BlockError, match="cancel"):
        blocks.share_figures(table, 1.2, line, 61e-15, 12e-12)


def test_share_figures_need_a_whole_reset_pulse():
    table = synthetic_shares()
    table["pr"][:] = 0.0
    with pytest.raises(blocks.BlockError, match="PR"):
        blocks.share_figures(table, 1.2, line, 61e-15, 12e-12)


def test_share_figures_need_the_frame_strobe():
    table = synthetic_shares()
    table["cmp"][:] = 0.0
    with pytest.raises(blocks.BlockError, match="strobes"):
        blocks.share_figures(table, 1.2, line, 61e-15, 12e-12)


# MATCHING


def test_offset_sigma_from_the_kit_coefficients():
    # Four PMOS of 24 x 0.75 um and two NMOS of 8 x 0.4 um
    coefficients = blocks.mismatch_coefficients()
    expected = np.sqrt(4 * (coefficients["pmos"] / np.sqrt(18)) ** 2 + 2 * (coefficients["nmos"] / np.sqrt(3.2)) ** 2)
    assert blocks.offset_sigma() == pytest.approx(expected)
    assert 2e-3 < blocks.offset_sigma() < 5e-3


def test_offset_sigma_needs_every_device(tmp_path):
    schematic = tmp_path / "comparator.sp"
    schematic.write_text("XMSP a b c d sg13_lv_pmos w=24u l=0.75u ng=6\n")
    with pytest.raises(blocks.BlockError, match="XMNN"):
        blocks.offset_sigma(schematic)


def test_nominal_header_drops_mismatch_sections():
    header = "* tt sample 1\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerCAP.lib cap_typ_mismatch\n.temp 27\n"
    plain = blocks.nominal_header(header)
    assert "mos_tt\n" in plain and "cap_typ\n" in plain
    assert "_mismatch" not in plain
    assert ".temp 27" in plain


# SEARCH


def test_search_steps_halve_and_reach_sixteen_millivolts():
    deck = blocks.search_deck([("a", 0.031), ("b", 0.031)], 1.2)
    assert "v(da)" in deck and "v(db)" in deck
    reach = blocks.SEARCH_STEP * 2 * (1 - 0.5**blocks.SEARCH_CYCLES)
    assert reach == pytest.approx(0.016, rel=0.01)


# GENERATED FILES


def test_offset_table_is_current():
    path = ROOT / "bench" / "offsets.inc"
    assert path.read_text() == offsets.table(), "run make offsets"


def test_offset_table_ranks_by_margin():
    params = ideal()
    worst = offsets.ranked(params)
    assert [offset for offset, _, _ in worst] == [1, 56, 126]
    shifted = offsets.ranked(ideal(pedestal_p=0.5))
    assert shifted[0][2] <= shifted[1][2] <= shifted[2][2]


def test_agreement_period_inlines_the_decision_deck_with_coarser_steps():
    import agreement

    deck = agreement.whole_circuit_deck()
    assert "set xtrtol=5" in deck
    assert "set xtrtol=2" not in deck
    assert deck.index(".option method=trap") < deck.index(".tran 0.2n {tstop}") < deck.index(".control")
    assert ".include" not in deck
    assert "$ROOT" not in deck
    # ngspice lowercases the deck, so it names no path of the checkout
    assert str(ROOT) not in deck
    assert 'sim_args=["stimulus.vvp"]' in deck


def test_agreement_links_the_sequencer_bench_in_lowercase(tmp_path):
    import agreement

    agreement.link_stimulus(tmp_path)
    link = tmp_path / "stimulus.vvp"
    assert link.is_symlink() and link.resolve() == (ROOT / "build" / "stimulus.vvp").resolve()
    agreement.link_stimulus(tmp_path)


def test_agreement_refuses_an_unlinked_root_path():
    import agreement

    with pytest.raises(blocks.BlockError):
        agreement.local_paths('.include "$ROOT/bench/other.inc"')


# MODEL CHECK


def decision_run(folder, name, vout):
    run = folder / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"wrong = 0\nvout_mv = {vout}\nda = 0\n")


def test_check_reads_the_decision_runs(tmp_path):
    decision_run(tmp_path, "ss_cold_amplitude_0.0_mchips_64.0_stimulus_3.0", 0.31)
    decision_run(tmp_path, "ss_cold_mchips_64.0_stimulus_4.0", -1.6)
    decision_run(tmp_path, "ss_cold_amplitude_0.0_mchips_128_stimulus_3.0", 0.27)
    outputs = check.circuit_outputs([tmp_path])
    assert outputs == {("ss_cold", 0): 0.31, ("ss_cold", 4): -1.6}


def test_check_fails_on_an_unfinished_run(tmp_path):
    (tmp_path / "tt_stimulus_3.0").mkdir()
    with pytest.raises(check.CheckError, match="post.log"):
        check.circuit_outputs([tmp_path])


def test_check_needs_every_case():
    offsets = {3: 1, 4: 56, 5: 126}
    circuit = {(corner, case): 0.0 for corner in check.CORNERS for case in (0, 3, 4, 5)}
    models = {corner: {case: 0.05 for case in (0, 3, 4, 5)} for corner in check.CORNERS}
    rows = check.compare(circuit, models, offsets)
    assert len(rows) == 12 and rows[0][4] == pytest.approx(0.05)
    del circuit[("ff_hot", 5)]
    with pytest.raises(check.CheckError, match="stimulus 5"):
        check.compare(circuit, models, offsets)


def test_check_model_outputs_follow_the_pedestal_sign():
    # A higher pedestal through PIP raises every output, by its weight at zero input
    offsets = {3: 1, 4: 56, 5: 126}
    base = check.model_outputs(ideal(), offsets)
    raised = check.model_outputs(ideal(pedestal_p=0.01), offsets)
    assert base[0] == pytest.approx(0.0, abs=1e-9)
    assert 0 < raised[0] < 10.0
    assert all(raised[s] > base[s] for s in offsets)


def test_check_offsets_from_the_table(tmp_path):
    path = tmp_path / "offsets.inc"
    path.write_text(".param offset_3=1 offset_4=56 offset_5=126\n")
    assert check.offset_table(path) == {3: 1, 4: 56, 5: 126}
    path.write_text(".param offset_3=1 offset_4=56\n")
    with pytest.raises(check.CheckError, match="stimulus 5"):
        check.offset_table(path)


def test_row_linearity_sees_the_share_bend():
    import records

    code = window.m_sequence()
    assert records.row_linearity(ideal(), code) == pytest.approx(0.0, abs=1e-6)
    bent = records.row_linearity(ideal(share_cube=-0.3), code)
    # The 20 mV point sits lowest against the line, 0.71 % of it for a cube of
    # -0.3 /V^2, and twice the cube gives about twice the figure
    assert bent == pytest.approx(0.708, rel=0.01)
    assert records.row_linearity(ideal(share_cube=-0.6), code) == pytest.approx(2 * bent, rel=0.05)
