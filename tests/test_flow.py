import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_script", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def path_report(slack, status="MET"):
    return f"""Startpoint: frame$_DFF_NN1_ (rising edge-triggered flip-flop clocked by clk')
Endpoint: frame (output port clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       3.9062    3.9062   clock clk' (rise edge)
                                 6.8815   data arrival time
-------------------------------------------------------------------------------
                                 5.6125   data required time
                                -6.8815   data arrival time
-------------------------------------------------------------------------------
                                 {slack}   slack ({status})

"""


POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           8.585130e-05 1.077483e-05 4.605520e-09 9.663073e-05  69.2%
Clock                1.479851e-05 1.024604e-05 1.138069e-09 2.504569e-05  17.9%
------------------------------------------------------------------------
Total                1.120961e-04 2.748805e-05 8.884667e-09 1.395931e-04 100.0%
                            80.3%        19.7%         0.0%
"""


# SLACK

def test_slack_is_the_worst_path_of_a_report():
    text = path_report("1.6061") + path_report("0.9310") + path_report("5.0818")
    assert flow.parse_slack(text) == pytest.approx(0.9310)


def test_negative_slack_is_kept():
    text = path_report("0.9310") + path_report("-1.2690", "VIOLATED")
    assert flow.parse_slack(text) == pytest.approx(-1.2690)


@pytest.mark.parametrize("slow, fast, worst", [
    ("0.9310", "1.3741", 0.9310),
    ("1.3741", "0.9310", 0.9310),
    ("0.4259", "-0.0210", -0.0210),
    ("-0.0210", "0.4259", -0.0210),
])
def test_worst_corner_is_picked(slow, fast, worst):
    status = {True: "VIOLATED", False: "MET"}
    reports = {
        "slow": path_report(slow, status[slow.startswith("-")]),
        "fast": path_report(fast, status[fast.startswith("-")]),
    }
    assert flow.worst_slack(reports) == pytest.approx(worst)
    assert flow.worst_slack(dict(reversed(reports.items()))) == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    path_report("n/a"),
    path_report("0.93.10"),
])
def test_report_without_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


def test_missing_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "slow_setup.rpt")


# POWER

def test_power_is_the_total():
    assert flow.parse_power(POWER) == pytest.approx(1.395931e-4)


@pytest.mark.parametrize("text", [
    "",
    POWER.replace("1.395931e-04", "nan-ish"),
    POWER.replace("Total ", "Totals"),
])
def test_garbled_power_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_power(text)


# VIOLATIONS

DRC = """violation type: Short
\tsrcs: net:_02_ net:VDD
\tbbox = (86.4150, 65.1350) - (86.4450, 65.4250) on Layer Metal1
violation type: Metal1.b
\tsrcs: net:_05_
\tbbox = (80.1000, 60.2000) - (80.3000, 60.4000) on Layer Metal1
"""


def test_drc_entries_are_counted():
    assert flow.count_drc(DRC) == 2
    assert flow.count_drc("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_drc("bbox = (1, 2) - (3, 4)\n")


def test_last_antenna_check_counts():
    log = ("[INFO ANT-0002] Found 3 net violations.\n"
           "[INFO ANT-0001] Found 4 pin violations.\n"
           "[INFO ANT-0002] Found 1 net violations.\n")
    assert flow.parse_antennas(log) == 1


def test_last_router_iteration_counts():
    log = ("[INFO DRT-0199]   Number of violations = 14.\n"
           "[INFO DRT-0199]   Number of violations = 2.\n")
    assert flow.parse_router(log) == 2


@pytest.mark.parametrize("parse", [flow.parse_antennas, flow.parse_router])
def test_log_without_count_fails(parse):
    with pytest.raises(flow.FlowError):
        parse("[INFO DRT-0176] GCELLGRID X 0 DO 22 STEP 6300 ;\n")


def test_missing_metric_fails():
    with pytest.raises(flow.FlowError):
        flow.metric({"finish__design__die__area": 19600}, "finish__design__instance__count__stdcell")
