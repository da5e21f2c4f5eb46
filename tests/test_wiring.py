import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

NETLIST = """\
.subckt core VDD VSS
Cw0 outp VSS 1e-13
Cw1 outp outn 2e-15
Cw2 outn VSS 5e-14
Cw3 xcorr_pa VSS 3e-15
Cw4 xcorr_pb VSS 1.2e-14
Cw5 xcorr_sfp VSS 3e-14
Cw6 xcorr_sfn VSS 2e-14
Cw7 xcorr_pa PIP {pip}
Cw8 xcorr_pa PIPB 5e-17
Cw9 PIN xcorr_pa {pin}
Cw10 xcorr_pa PINB 5e-17
X0 outp PR VSS VSS sg13_lv_nmos w=24u l=0.13u
.ends core
"""


def write(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return path


def measure(tmp_path, pip, pin):
    return wiring.figures(wiring.read(write(tmp_path, NETLIST.format(pip=pip, pin=pin))))


def test_a_coupling_counts_on_both_nets(tmp_path):
    result = measure(tmp_path, 4e-17, 4e-17)
    assert result["outp_total"] == pytest.approx(102.0)
    assert result["outn_total"] == pytest.approx(52.0)
    assert result["xcorr_pa_total"] == pytest.approx(3.18)


def test_side_difference_takes_the_sign_of_the_pip_side(tmp_path):
    result = measure(tmp_path, 1e-16, 4e-17)
    assert result["PIP_side"] == pytest.approx(0.15)
    assert result["PIN_side"] == pytest.approx(0.09)
    assert result["side_difference"] == pytest.approx(0.06)
    assert measure(tmp_path, 4e-17, 1e-16)["side_difference"] == pytest.approx(-0.06)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        wiring.read(tmp_path / "none.spice")


def test_garbled_capacitor_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="unreadable"):
        wiring.read(write(tmp_path, "Cw0 outp VSS 1e-13\nCw1 outp VSS one\n"))
    with pytest.raises(wiring.WiringError, match="unreadable"):
        wiring.read(write(tmp_path, "Cw0 outp VSS\n"))


def test_netlist_without_capacitors_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no capacitor"):
        wiring.read(write(tmp_path, ".subckt core VDD VSS\n.ends core\n"))


def test_missing_net_or_coupling_fails(tmp_path):
    text = NETLIST.format(pip=4e-17, pin=4e-17)
    with pytest.raises(wiring.WiringError, match="xcorr_sfn"):
        wiring.figures(wiring.read(write(tmp_path, text.replace("Cw6 xcorr_sfn VSS 2e-14\n", ""))))
    with pytest.raises(wiring.WiringError, match="PINB"):
        wiring.figures(wiring.read(write(tmp_path, text.replace("Cw10 xcorr_pa PINB 5e-17\n", ""))))
