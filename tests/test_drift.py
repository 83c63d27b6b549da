import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import drift  # noqa: E402

HEADER = """* tt (by hand)
.lib models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
"""


def stub(table, calls=None):
    """A runner that answers f_mhz from table[deck][temperature]."""
    def runner(deck, header, cells, rundir, params):
        temp = drift.corner_temp(header)
        if calls is not None:
            calls.append((deck, temp, params))
        value = table[deck].get(temp)
        return {} if value is None else {"f_mhz": value}
    return runner


def table(iring, main):
    return {"int_ring.sp": dict(zip((-40.0, 27.0, 125.0), iring)),
            "osc.sp": dict(zip((-40.0, 27.0, 125.0), main))}


def test_known_answer():
    calls = []
    result = drift.drift(HEADER, "", "unused", stub(table((49.0, 50.0, 51.5), (380.0, 400.0, 410.0)), calls))
    assert result["int_ring_cold_mhz"] == 49.0
    assert result["int_ring_corner_mhz"] == 50.0
    assert result["int_ring_hot_mhz"] == 51.5
    assert result["int_ring_drift_pct"] == pytest.approx(3.0)
    assert result["main_ring_drift_pct"] == pytest.approx(-5.0)
    assert result["drift_pct"] == pytest.approx(-5.0)
    assert len(calls) == 6
    assert {(deck, temp) for deck, temp, _ in calls} == {
        (deck, temp) for deck in ("int_ring.sp", "osc.sp") for temp in (-40.0, 27.0, 125.0)}
    iring_params = [params for deck, _, params in calls if deck == "int_ring.sp"]
    assert all(p["trim"] == 128 and p["fine"] == 32 for p in iring_params)
    osc_params = [params for deck, _, params in calls if deck == "osc.sp"]
    assert all(p["band"] == 8 and p["center_a"] == 1024 for p in osc_params)


def test_worst_is_picked_in_both_orders():
    # integrating ring worse and falling, main ring milder and rising
    first = drift.drift(HEADER, "", "x", stub(table((54.0, 50.0, 47.0), (396.0, 400.0, 412.0))))
    assert first["drift_pct"] == pytest.approx(8.0)
    # the same magnitudes swapped between the rings, with signs flipped
    second = drift.drift(HEADER, "", "x", stub(table((49.5, 50.0, 51.5), (432.0, 400.0, 376.0))))
    assert second["drift_pct"] == pytest.approx(8.0)
    third = drift.drift(HEADER, "", "x", stub(table((46.0, 50.0, 51.0), (400.0, 400.0, 412.0))))
    assert third["drift_pct"] == pytest.approx(-8.0)
    fourth = drift.drift(HEADER, "", "x", stub(table((50.0, 50.0, 51.5), (368.0, 400.0, 404.0))))
    assert fourth["drift_pct"] == pytest.approx(-8.0)


def test_corner_at_an_end_runs_it_once():
    header = HEADER.replace(".temp 27", ".temp -40")
    calls = []
    freqs = {"int_ring.sp": {-40.0: 50.0, 125.0: 52.0}, "osc.sp": {-40.0: 400.0, 125.0: 390.0}}
    result = drift.drift(header, "", "x", stub(freqs, calls))
    assert len(calls) == 4
    assert result["int_ring_drift_pct"] == pytest.approx(4.0)
    assert result["main_ring_drift_pct"] == pytest.approx(-2.5)
    assert result["drift_pct"] == pytest.approx(4.0)


def test_header_temperature_is_replaced():
    text = drift.with_temp(HEADER, 125.0)
    assert ".temp 125" in text and ".temp 27" not in text
    assert drift.corner_temp(text) == 125.0


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27\n", ""),
                                    HEADER + ".temp 30\n",
                                    HEADER.replace(".temp 27", ".temp hot")])
def test_bad_header_fails(header):
    with pytest.raises(drift.DriftError):
        drift.corner_temp(header)


def test_missing_figure_fails():
    freqs = table((49.0, 50.0, 51.5), (380.0, 400.0, 410.0))
    del freqs["osc.sp"][125.0]
    with pytest.raises(drift.DriftError):
        drift.drift(HEADER, "", "x", stub(freqs))


@pytest.mark.parametrize("bad", [math.nan, -50.0, 0.0, "50"])
def test_garbled_figure_fails(bad):
    freqs = table((49.0, bad, 51.5), (380.0, 400.0, 410.0))
    with pytest.raises(drift.DriftError):
        drift.drift(HEADER, "", "x", stub(freqs))
