import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import params  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model import example_params  # noqa: E402


def test_round_trip(tmp_path):
    values = example_params()
    params.write(values, tmp_path / "p.txt", tmp_path / "p.json")
    assert params.read(tmp_path / "p.txt") == pytest.approx(values, rel=1e-9)
    assert params.read(tmp_path / "p.json") == pytest.approx(values, rel=1e-9)


def test_missing_key_fails(tmp_path):
    values = example_params()
    del values["r_d_dn"]
    with pytest.raises(params.ParamsError, match="r_d_dn"):
        params.check(values)
    (tmp_path / "p.json").write_text(json.dumps(values))
    with pytest.raises(params.ParamsError):
        params.read(tmp_path / "p.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("f_ref_mhz 50\nvdd one.two\n")
    with pytest.raises(params.ParamsError, match=":2:"):
        params.read(path)
    path.write_text("f_ref_mhz 50 60\n")
    with pytest.raises(params.ParamsError):
        params.read(path)
    (tmp_path / "p.json").write_text("{not json")
    with pytest.raises(params.ParamsError):
        params.read(tmp_path / "p.json")
    with pytest.raises(params.ParamsError):
        params.read(tmp_path / "none.txt")


def test_bad_values_fail():
    for key, value in (("vdd", math.nan), ("r_d_up", -0.9), ("d_over_t", 0.0), ("ring_trim", "128"),
                       ("pgen_gain", True)):
        values = example_params()
        values[key] = value
        with pytest.raises(params.ParamsError):
            params.check(values)


def pulse_bench(gain, offset_up, offset_dn, code=5):
    k = (code + 1) / 8
    widths = [0.1, 0.15, 0.25, 0.4, 0.6, 0.8, 1.2, 3.5, 4.5, 7.5, 8.0, 2.0]
    values = {"code": code}
    for j, width in enumerate(widths, 1):
        values[f"in_ns_{j}"] = width
        values[f"su_ns_{j}"] = gain * k * width + offset_up
        values[f"sd_ns_{j}"] = gain * k * width + offset_dn
    return values


def test_pulse_fit_known_answer():
    fit = params.pulse_fit(pulse_bench(1.04, 0.05, 0.03))
    assert fit["pgen_gain"] == pytest.approx(1.04, rel=1e-9)
    assert fit["pgen_offset_up_ns"] == pytest.approx(0.05, abs=1e-9)
    assert fit["pgen_offset_dn_ns"] == pytest.approx(0.03, abs=1e-9)
    # the code sets the ideal slope: code 3 pulses read as code 5 give half the gain
    wrong = pulse_bench(1.0, 0.0, 0.0, code=3)
    wrong["code"] = 5
    assert params.pulse_fit(wrong)["pgen_gain"] == pytest.approx(4 / 6, rel=1e-9)


def test_pulse_fit_summary_and_missing():
    fit = params.pulse_fit({"slope_err_pct": -2.0, "offset_up_ps": 12.0, "offset_dn_ps": 10.0})
    assert fit == pytest.approx({"pgen_gain": 0.98, "pgen_offset_up_ns": 0.012, "pgen_offset_dn_ns": 0.010})
    with pytest.raises(params.ParamsError, match="offset_dn_ps"):
        params.pulse_fit({"slope_err_pct": -2.0, "offset_up_ps": 12.0})
    broken = pulse_bench(1.0, 0.0, 0.0)
    for j in range(1, 10):
        broken[f"su_ns_{j}"] = -1
    with pytest.raises(params.ParamsError):
        params.pulse_fit(broken)


def test_need_names_the_figure():
    with pytest.raises(params.ParamsError, match="vcdl bench printed no d_over_t"):
        params.need({"r_d": 0.9}, "d_over_t", "vcdl")
