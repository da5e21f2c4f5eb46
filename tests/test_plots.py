import importlib.util
import json

import numpy as np
import pytest

from conftest import ROOT
import correlator
from test_model import SHORT_CODES, bits, ideal

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_record(path, params):
    path.write_text(json.dumps({"generated_by": "test", "parameters": json.loads(params.to_json())}))
    return path


def arguments(tmp_path, **changes):
    values = {
        "parameters": write_record(tmp_path / "parameters.json", ideal()),
        "records": tmp_path / "no_records",
        "startup": tmp_path / "no_startup",
        "out": tmp_path / "out",
    }
    values.update(changes)
    return [text for name, value in values.items() for text in (f"--{name}", str(value))]


# WEIGHTS

def test_weights_of_a_short_code():
    code = bits(SHORT_CODES[0])  # eight ones, seven zeros
    weight = plots.weights(code, 0.5)
    assert weight[14] == pytest.approx(0.5)
    assert weight[11] == pytest.approx(-0.5)
    assert weight[0] == pytest.approx(0.5 ** 8)
    assert weight[1] == pytest.approx(-(0.5 ** 7))
    assert weight[13] == pytest.approx(0.25)


def test_weights_match_the_model():
    code = bits(SHORT_CODES[1])
    params = ideal()
    outp, outn = correlator.period(params, code, np.eye(len(code)), periods=1)
    assert np.allclose(plots.weights(code, params.ratio), outp - outn, rtol=1e-9, atol=0)


# INPUTS

def test_missing_startup_run_fails(tmp_path, capsys):
    assert plots.main(arguments(tmp_path)) == 1
    assert "make plots" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_startup_trace_fails(tmp_path, capsys):
    for temp in plots.TEMPERATURES:
        run = tmp_path / "startup" / f"tt_temp_{temp}"
        run.mkdir(parents=True)
        (run / "startup_trace.txt").write_text("0 1e-6 0\n")
    assert plots.main(arguments(tmp_path, startup=tmp_path / "startup")) == 1
    assert "startup_trace.txt" in capsys.readouterr().err


def test_garbled_corner_record_fails(tmp_path, capsys):
    record = tmp_path / "records" / "ss_cold" / "model" / "parameters.json"
    record.parent.mkdir(parents=True)
    record.write_text('{"load_f": 1e-11}')
    assert plots.main(arguments(tmp_path, records=tmp_path / "records")) == 1
    assert "missing" in capsys.readouterr().err
