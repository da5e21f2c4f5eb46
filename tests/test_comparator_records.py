import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import comparator_records as records  # noqa: E402

# A flat core with one device of each kind that comparator A holds, and
# enough devices to pass the count check.
CORE = """* core, extracted by Magic
.subckt core VDD VSS INP INN IB VTHP VTHN PS PSB PC PCB PIP PIPB PIN PINB PR PRB CMP CMPB DA DB
X0 outp PR VSS VSS sg13_lv_nmos w=3u l=0.13u
X1 xcmpa_first_n outp xcmpa_tail_signal VDD sg13_lv_pmos w=4u l=0.75u
X2 DA xcmpa_hold_n VSS VSS sg13_lv_nmos w=2u l=0.13u
X3 xcmpb_first_n outn xcmpb_tail_signal VDD sg13_lv_pmos w=4u l=0.75u
C0 xcmpa_first_n xcmpb_first_n 1.5f
C1 xcmpa_first_n CMPB 2.0f
C2 outp VSS 100f
C3 DA VSS 3.0f
C4 xcmpa_hold VSS 0.5f
C5 CMP CMPB 0.1f
""" + "".join(
    f"X{10 + i} xcmpa_n{i} CMP VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
    f"X{40 + i} xcmpa_p{i} CMP VDD VDD sg13_lv_pmos w=1u l=0.13u\n" for i in range(10)
) + ".ends core\n"


def test_cut_keeps_comparator_a_and_renames_ports():
    text, devices, capacitors = records.cut(CORE)
    lines = text.splitlines()
    assert lines[0] == ".subckt comparator_a VDD VSS INP INN REFP REFN CMP CMPB Q"
    assert "X1 xcmpa_first_n INP xcmpa_tail_signal VDD sg13_lv_pmos w=4u l=0.75u" in lines
    assert "X2 Q xcmpa_hold_n VSS VSS sg13_lv_nmos w=2u l=0.13u" in lines
    assert not any(line.startswith(("X0 ", "X3 ")) for line in lines)
    assert devices == 22


def test_cut_lumps_outside_capacitance_to_vss():
    text, _, capacitors = records.cut(CORE)
    lines = text.splitlines()
    assert "C0 xcmpa_first_n VSS 1.5f" in lines      # to comparator B, lumped
    assert "C1 xcmpa_first_n CMPB 2.0f" in lines     # to a port, kept
    assert "C3 Q VSS 3.0f" in lines
    assert not any(line.startswith(("C2 ", "C5 ")) for line in lines)
    assert capacitors == 4


def test_cut_fails_without_comparator_a():
    with pytest.raises(records.RecordError):
        records.cut(CORE.replace("xcmpa_", "xcmpc_").replace("DA", "DC"))


def test_cut_fails_on_a_garbled_capacitor():
    with pytest.raises(records.RecordError):
        records.cut(CORE.replace("C4 xcmpa_hold VSS 0.5f", "C4 xcmpa_hold"))


def test_search_deck_steps_halve():
    deck = records.search_deck(0.0, 0.0)
    rates = [float(v) for v in deck.split("VRATE rate 0 pwl(")[1].split(")")[0].split()[1::2]]
    peaks = sorted({round(r, 3) for r in rates if r > 0}, reverse=True)
    assert len(peaks) == records.CYCLES
    assert peaks[0] == pytest.approx(8e-3 / 1.9e-9, rel=1e-3)
    assert peaks[1] / peaks[0] == pytest.approx(0.5, rel=1e-3)


def test_delay_deck_levels_straddle_the_trip():
    deck = records.delay_deck(0.023, records.VTH, 1.2)
    points = deck.split("VDIFF difference 0 pwl(")[1].split(")")[0].split()
    levels = [float(v) for v in points[1::2]]
    assert levels[0] == pytest.approx(0.022)
    assert max(levels) == pytest.approx(0.028)
    assert min(levels) == pytest.approx(0.018)
    assert "let half = 0.6" in deck


def write_run(folder, name, text, log):
    path = folder / name
    path.mkdir(parents=True)
    (path / log).write_text(text)


def comparator_log(offset, delay_1, delay_5):
    figures = {"offset_mv": offset, "threshold_mv": 23.0 + offset, "decision_1mv_ns": delay_1,
               "decision_5mv_ns": delay_5, "decision_1mv_rise_ns": delay_1, "decision_1mv_fall_ns": delay_1,
               "decision_5mv_rise_ns": delay_5, "decision_5mv_fall_ns": delay_5}
    return "comparator A: 58 devices\n" + "".join(f"{k} = {v}\n" for k, v in figures.items())


def test_comparator_rows_give_sigma_and_worst_times(tmp_path):
    bench = tmp_path / "spec" / "comparator"
    for sample, (offset, delay) in enumerate([(1.0, 1.2), (-1.0, 1.6), (3.0, 1.1)], start=1):
        write_run(bench, f"ff_hot_sample_{sample}", comparator_log(offset, delay, delay - 0.2), "command.log")
    rows = records.comparator_rows(records.collect(tmp_path, "comparator", "command.log", records.FIGURES))
    assert rows == [["ff_hot", 3, "1.000", "2.000", "-1.000", "3.000", "22.000", "26.000", "1.600", "1.400"]]


def test_comparator_rows_pick_the_worst_in_either_order(tmp_path):
    for order, values in (("first", [1.6, 1.2]), ("second", [1.2, 1.6])):
        bench = tmp_path / order / "spec" / "comparator"
        for sample, delay in enumerate(values, start=1):
            write_run(bench, f"tt_sample_{sample}", comparator_log(0.5 * sample, delay, delay), "command.log")
        rows = records.comparator_rows(records.collect(tmp_path / order, "comparator", "command.log", records.FIGURES))
        assert rows[0][8] == "1.600"


def test_powerup_rows_count_high_latches(tmp_path):
    bench = tmp_path / "spec" / "powerup"
    write_run(bench, "ss_cold_ramp_1n_sample_1", "da_peak_pct = 99.9\ndb_peak_pct = 20\n", "run.log")
    write_run(bench, "ss_cold_ramp_1n_sample_2", "da_peak_pct = 21\ndb_peak_pct = 100.1\n", "run.log")
    write_run(bench, "ss_cold_ramp_10u", "da_peak_pct = 18\ndb_peak_pct = 19\n", "run.log")
    rows = records.powerup_rows(records.collect(tmp_path, "powerup", "run.log", records.POWERUP))
    assert ["ss_cold", "1n", "", 2, "99.90", "100.10", 1, 1, 0] in rows
    assert ["ss_cold", "10u", "", 1, "18.00", "19.00", 0, 0, 0] in rows


def test_powerup_rows_keep_the_cmp_cases_apart(tmp_path):
    bench = tmp_path / "spec" / "powerup"
    write_run(bench, "ss_cold_high_follow_1.0_ramp_1n", "da_peak_pct = 60\ndb_peak_pct = 55\n", "run.log")
    write_run(bench, "ss_cold_high_follow_0.0_ramp_1n", "da_peak_pct = 10\ndb_peak_pct = 12\n", "run.log")
    rows = records.powerup_rows(records.collect(tmp_path, "powerup", "run.log", records.POWERUP))
    assert ["ss_cold_high", "1n", "supply", 1, "60.00", "55.00", 1, 1, 1] in rows
    assert ["ss_cold_high", "1n", "low", 1, "10.00", "12.00", 0, 0, 0] in rows


def test_powerup_rows_reject_an_unknown_cmp_case(tmp_path):
    write_run(tmp_path / "spec" / "powerup", "tt_follow_0.5_ramp_1n", "da_peak_pct = 1\ndb_peak_pct = 1\n", "run.log")
    with pytest.raises(records.RecordError):
        records.collect(tmp_path, "powerup", "run.log", records.POWERUP)


def test_missing_runs_and_figures_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.collect(tmp_path, "powerup", "run.log", records.POWERUP)
    write_run(tmp_path / "spec" / "powerup", "tt_ramp_1n", "da_peak_pct = 20\n", "run.log")
    with pytest.raises(records.RecordError):
        records.collect(tmp_path, "powerup", "run.log", records.POWERUP)


def test_garbled_values_fail(tmp_path):
    write_run(tmp_path / "spec" / "powerup", "tt_ramp_1n", "da_peak_pct = nan%\ndb_peak_pct = 1\n", "run.log")
    with pytest.raises(records.RecordError):
        records.collect(tmp_path, "powerup", "run.log", records.POWERUP)
    values = tmp_path / "delay.values"
    values.write_text("rise_1mv = \n")
    with pytest.raises(records.RecordError):
        records.read_values(values)


def test_measure_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(records.RecordError):
        records.measure()
