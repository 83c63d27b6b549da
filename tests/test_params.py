import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import params  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model import EXAMPLE, example_params  # noqa: E402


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
                       ("pgen_ks_up_c3", True), ("pgen_ks_dn_c7", 0.0), ("pfd2_wide_ns", -5.0)):
        values = example_params()
        values[key] = value
        with pytest.raises(params.ParamsError):
            params.check(values)


def pulse_figures():
    """pulse_gen bench figures with unequal channels and a code-dependent offset."""
    values = {"end_max_ns": 6.8}
    for code in range(8):
        values[f"code{code}_ks_up"] = 3.5 + 0.75 * code
        values[f"code{code}_ks_dn"] = 3.4 + 0.75 * code
        values[f"code{code}_offset_up_ps"] = 100.0 + code
        values[f"code{code}_offset_dn_ps"] = 80.0 - code
    return values


def test_pulse_table_known_answer():
    table = params.pulse_table(pulse_figures())
    assert table["pgen_ks_up_c0"] == pytest.approx(3.5)
    assert table["pgen_ks_dn_c7"] == pytest.approx(3.4 + 5.25)
    assert table["pgen_offset_up_ns_c2"] == pytest.approx(0.102)
    assert table["pgen_offset_dn_ns_c2"] == pytest.approx(0.078)
    assert table["pgen_end_ns"] == pytest.approx(6.8)
    assert len(table) == 8 * 4 + 1
    values = dict(example_params(), **table)
    assert params.k_s_table(values)[7] == pytest.approx((8.75 + 8.65) / 2)


def test_pulse_table_names_a_missing_figure():
    for name in ("code5_ks_dn", "code0_offset_up_ps", "end_max_ns"):
        values = pulse_figures()
        del values[name]
        with pytest.raises(params.ParamsError, match=f"pulse_gen bench printed no {name}"):
            params.pulse_table(values)


def test_step_delay():
    assert params.step_delay({"phase_step_rise_ps": 240.0, "phase_step_fall_ps": 280.0}) == pytest.approx(0.26)
    with pytest.raises(params.ParamsError, match="step_fall_ps"):
        params.step_delay({"phase_step_rise_ps": 240.0})


def test_bench_figures():
    text = "# pulse_gen\ncode3_ks_up = 5.21\nend_max_ns = 6.9\ncpu_s = 12.0\nnot a figure\nx = inf\n"
    assert params.bench_figures(text) == {"code3_ks_up": 5.21, "end_max_ns": 6.9, "cpu_s": 12.0,
                                          "x": math.inf}


def test_example_has_every_key_and_its_first_line_says_what_it_is():
    values = example_params()
    assert sorted(values) == sorted(params.REQUIRED)
    first = EXAMPLE.read_text().splitlines()[0]
    assert first.startswith("#") and "example" in first
    assert params.k_s_table(values) == [3.5, 4.0, 4.6, 5.2, 6.0, 6.8, 7.8, 9.0]


def test_need_names_the_figure():
    with pytest.raises(params.ParamsError, match="vcdl bench printed no d_over_t"):
        params.need({"r_d": 0.9}, "d_over_t", "vcdl")


class FakeRun:
    """Stand-in for subprocess.run that writes the given text to the log and exits with the given code."""

    def __init__(self, text, code=0):
        self.text, self.code, self.command = text, code, None

    def __call__(self, command, stdout, stderr, cwd):
        self.command = command
        stdout.write(self.text)
        return type("Done", (), {"returncode": self.code})()


def test_pulse_gen_bench_runs_the_short_train(tmp_path, monkeypatch):
    text = "".join(f"{name} = {value}\n" for name, value in pulse_figures().items()) + "cpu_s = 120\n"
    fake = FakeRun(text)
    monkeypatch.setattr(params.subprocess, "run", fake)
    values = params.pulse_gen_bench(tmp_path / "pg", "tt")
    assert "--short" in fake.command and fake.command[-2:] == ["--corner", "tt"]
    table = params.pulse_table(values)
    assert table["pgen_ks_dn_c7"] == pytest.approx(3.4 + 5.25)
    assert table["pgen_end_ns"] == pytest.approx(6.8)


def test_pulse_gen_bench_failure_and_missing_end_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(params.subprocess, "run", FakeRun("code0_ks_up = 3.9\nend_max_ns = 6.3\n", code=1))
    with pytest.raises(params.ParamsError, match="exit 1"):
        params.pulse_gen_bench(tmp_path / "a")
    monkeypatch.setattr(params.subprocess, "run", FakeRun("code0_ks_up = 3.9\n"))
    with pytest.raises(params.ParamsError, match="end_max_ns"):
        params.pulse_gen_bench(tmp_path / "b")


def test_first_edge_comes_from_the_fine_run_at_the_preset():
    figures = {(82, 43, 400): {"f_mhz": 49.997, "first_edge_err_ns": -0.0343},
               (82, 43, 200): {"f_mhz": 49.93, "first_edge_err_ns": -0.05},
               (82, 44, 400): {"f_mhz": 50.002, "first_edge_err_ns": -0.0341}}
    ring = params.fine_run(figures, {"trim": 82, "fine": 43})
    assert ring["first_edge_err_ns"] == pytest.approx(-0.0343)
    # a preset moved by the check, or a coarse run only, needs its own run
    assert params.fine_run(figures, {"trim": 82, "fine": 45}) is None
    assert params.fine_run(figures, {"trim": 83, "fine": 43}) is None
