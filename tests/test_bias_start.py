import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model  # noqa: E402
import params  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model import example_params  # noqa: E402

RING = """.subckt int_ring vdd vss ib
XPref ib ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=30
XPbase nb ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=194
XPc0 dc0 ib vdd vdd sg13_lv_pmos w=0.5u l=2u
.ends int_ring
"""


def test_ring_base_units():
    assert params.ring_base_units(RING) == 194
    assert params.ring_base_units(RING.replace("l=2u\n.ends", "l=2u m=2\n.ends")) == 97
    with pytest.raises(params.ParamsError, match="no int_ring"):
        params.ring_base_units(RING.replace("int_ring", "other_ring"))
    with pytest.raises(params.ParamsError, match="XPbase"):
        params.ring_base_units(RING.replace("XPbase", "XPother"))


def wrdata(path, rows, header=True):
    lines = [" time time_ns ring line"] if header else []
    lines += [f" {(t + 1000) * 1e-9:.10e} {t:.10e} {ring:.10e} {line:.10e}" for t, ring, line in rows]
    path.write_text("\n".join(lines) + "\n")


def test_start_rows_known_answer(tmp_path):
    # ring rises linearly to 1 over 10 us, line to 0.5; one point before the edge
    path = tmp_path / "start_off.txt"
    wrdata(path, [(-1000, 0, 0), (0, 0, 0), (10000, 1, 0.5), (20000, 1, 0.5)])
    rows = params.start_rows(path)
    assert rows[0] == (0, 0, 0)
    table = {t: (ring, line) for t, ring, line in rows}
    assert table[1000] == pytest.approx((0.1, 0.05))
    assert table[2000] == pytest.approx((0.2, 0.1))
    assert table[7500] == pytest.approx((0.75, 0.375))
    assert table[15000] == pytest.approx((1, 0.5))
    assert max(table) == 19500
    assert all(b > a for a, b in zip(sorted(table), sorted(table)[1:]))

    params.write_start(rows, tmp_path / "table.txt")
    again = params.read_start(tmp_path / "table.txt")
    assert len(again) == len(rows)
    assert [value for row in again for value in row] == pytest.approx([value for row in rows for value in row],
                                                                      abs=1e-6)


def test_start_rows_bad_input(tmp_path):
    path = tmp_path / "start.txt"
    with pytest.raises(params.ParamsError, match="wrote no"):
        params.start_rows(path)
    wrdata(path, [(0, 0, 0), (1000, 0.5, 0.5)])
    with pytest.raises(params.ParamsError, match="does not cover"):
        params.start_rows(path)
    wrdata(path, [(100, 0, 0), (5000, 1, 1)])
    with pytest.raises(params.ParamsError, match="does not cover"):
        params.start_rows(path)
    wrdata(path, [(0, 0, 0), (3000, 1, 1), (2500, 1, 1)])
    with pytest.raises(params.ParamsError, match="not rising"):
        params.start_rows(path)
    wrdata(path, [(0, 0, 0), (3000, math.nan, 1)])
    with pytest.raises(params.ParamsError, match="not finite"):
        params.start_rows(path)
    path.write_text(" time time_ns ring line\n 1e-9 0 0\n")
    with pytest.raises(params.ParamsError, match=":2:"):
        params.start_rows(path)


def test_read_start_bad_input(tmp_path):
    path = tmp_path / "table.txt"
    with pytest.raises(params.ParamsError, match="missing"):
        params.read_start(path)
    for text in ("0 0 0\n100 1\n", "0 0 0\n100 one 1\n", "0 0 0\n", "10 0 0\n100 1 1\n",
                 "0 0 0\n100 1 1\n50 1 1\n", "0 0 0\n100 nan 1\n"):
        path.write_text(text)
        with pytest.raises(params.ParamsError):
            params.read_start(path)


def test_start_figures_take_the_worst():
    figures = {"start_settled_coarse": 80, "start_settled_itrim_failed": 0,
               "start_drained_coarse": 83, "start_drained_itrim_failed": 0,
               "start_off_coarse": 79, "start_off_itrim_failed": 1}
    result = model.start_figures(figures, ["drained", "off"])
    assert result == {"start_coarse_miss": 3, "start_itrim_failed": 1}
    swapped = dict(figures, start_drained_coarse=79, start_off_coarse=83,
                   start_drained_itrim_failed=1, start_off_itrim_failed=0)
    assert model.start_figures(swapped, ["off", "drained"]) == result
    # a search that fails with the bias settled counts as well
    settled = dict(figures, start_off_itrim_failed=0, start_settled_itrim_failed=1)
    assert model.start_figures(settled, ["drained", "off"])["start_itrim_failed"] == 1
    with pytest.raises(model.ModelError):
        model.start_figures(figures, [])
    with pytest.raises(KeyError):
        model.start_figures(figures, ["missing"])


def test_trim_search_follows_the_bias(tmp_path):
    # A ring bias held 3 % low needs a stage current 3 % higher from the trim:
    # 0.03 of (194 base units + 128) is about 10 codes at the example's step.
    values = example_params()
    path = tmp_path / "p.txt"
    params.write(values, path)
    low = tmp_path / "low.txt"
    params.write_start([(0.0, 0.97, 0.97), (1e9, 0.97, 0.97)], low)
    ctrl = model.controller_sources(model.ROOT / "rtl")
    sim = model.Simulator("verilator", tmp_path / "sim", top="ctrl_core_tb", extra=ctrl)
    figures, codes = model.start_cases(sim, path, {"low": low})
    shift = codes["low"] - codes["settled"]
    expected = -math.log(0.97) * (values["ring_base_units"] + values["ring_trim"])
    assert 0.6 * expected <= shift <= 1.4 * expected
    assert figures["start_coarse_miss"] == shift
    assert figures["start_settled_itrim_failed"] == 0

    # no bias option stops the testbench
    with pytest.raises(model.ModelError):
        sim.run("no_bias", path, bias={"quiet": 1}, trim_only=1)
