import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import osc  # noqa: E402


def ladder(f0=750e6, step=1.08, below=0.9, above=1.1):
    """Sixteen bands with equal steps, band 0 fastest, in Hz."""
    bands = []
    for index in range(osc.BANDS):
        mid = f0 / step ** index
        bands.append((mid * below, mid, mid * above))
    return bands


def test_known_answer():
    result = osc.figures(ladder())
    f15 = 750e6 / 1.08 ** 15
    assert result["f_low_ghz"] == pytest.approx(f15 * 0.9 / 1e9, rel=1e-9)
    assert result["f_high_ghz"] == pytest.approx(0.825, rel=1e-9)
    # (1.1 - 0.9 * 1.08) / (0.9 * 1.08)
    assert result["band_overlap_pct"] == pytest.approx(13.169, abs=1e-3)
    assert result["step_max_pct"] == pytest.approx(8.0, abs=1e-9)
    assert result["step_3_ratio"] == pytest.approx(1.08, rel=1e-12)
    assert result["band_0_mid_mhz"] == pytest.approx(750.0)
    assert result["band_0_low_mhz"] == pytest.approx(675.0)
    assert result["band_0_high_mhz"] == pytest.approx(825.0)
    assert result["band_7_span"] == pytest.approx(1.1 / 0.9)
    centre = math.sqrt(f15 * 0.9 * 825e6) / 1e9
    assert result["centre_ghz"] == pytest.approx(centre, rel=1e-9)
    spread = (825e6 / (f15 * 0.9)) / (0.66 / 0.27)
    assert result["spread_allowed"] == pytest.approx(spread, rel=1e-9)


def test_gap_is_negative():
    bands = ladder(step=1.3)
    assert osc.figures(bands)["band_overlap_pct"] < 0


@pytest.mark.parametrize("where", [3, 11])
def test_least_overlap_is_picked(where):
    bands = ladder()
    low, mid, high = bands[where]
    bands[where] = (low, mid, high * 0.97)  # narrower top, less overlap with band where-1
    result = osc.figures(bands)
    expected = osc.overlap_pct(bands[where], bands[where - 1])
    assert result["band_overlap_pct"] == pytest.approx(expected)
    assert expected < osc.overlap_pct(ladder()[1], ladder()[0])


def test_overlap_does_not_depend_on_code_direction():
    bands = ladder()
    forward = osc.figures(bands)
    backward = osc.figures(bands[::-1])
    assert backward["band_overlap_pct"] == pytest.approx(forward["band_overlap_pct"])
    assert backward["f_low_ghz"] == pytest.approx(forward["f_low_ghz"])
    assert backward["f_high_ghz"] == pytest.approx(forward["f_high_ghz"])
    assert backward["step_max_pct"] == pytest.approx(forward["step_max_pct"])


@pytest.mark.parametrize("where", [0, 9, 15])
def test_lowest_and_highest_are_picked(where):
    bands = ladder()
    low, mid, high = bands[where]
    bands[where] = (100e6, mid, 2e9)
    result = osc.figures(bands)
    assert result["f_low_ghz"] == pytest.approx(0.1)
    assert result["f_high_ghz"] == pytest.approx(2.0)


def test_largest_step_is_picked():
    bands = ladder()
    low, mid, high = bands[6]
    bands[6] = (low * 0.95, mid * 0.95, high * 0.95)
    result = osc.figures(bands)
    assert result["step_max_pct"] == pytest.approx((1.08 / 0.95 - 1) * 100)


def test_swapped_low_and_high_raise():
    bands = ladder()
    low, mid, high = bands[4]
    bands[4] = (high, mid, low)
    with pytest.raises(osc.FigureError):
        osc.figures(bands)


def test_missing_band_raises():
    with pytest.raises(osc.FigureError):
        osc.figures(ladder()[:-1])
    with pytest.raises(osc.FigureError):
        osc.figures(None)


def test_short_band_raises():
    bands = ladder()
    bands[2] = bands[2][:2]
    with pytest.raises(osc.FigureError):
        osc.figures(bands)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1.0, 0.0, "600e6", None, True])
def test_garbled_value_raises(bad):
    bands = ladder()
    low, mid, high = bands[8]
    bands[8] = (low, bad, high)
    with pytest.raises(osc.FigureError):
        osc.figures(bands)
