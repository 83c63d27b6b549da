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


def test_nearest_band_in_ratio():
    mids = {band: 750e6 / 1.08 ** band for band in range(osc.BANDS)}
    assert osc.nearest_band(mids, 600e6) == 3  # 595 MHz
    assert osc.nearest_band(mids, 300e6) == 12  # 298 MHz
    with pytest.raises(osc.FigureError):
        osc.nearest_band({}, 600e6)
    with pytest.raises(osc.FigureError):
        osc.nearest_band({0: math.nan}, 600e6)


def test_gain_known_answer():
    # 600 MHz, -7 % and +7 % over -7 and +7 ns, centering -20 % and +18 %
    result = osc.gain_figures(600e6, 558e6, 642e6, 480e6, 708e6)
    assert result["kt_mhz_per_ns"] == pytest.approx(6.0, rel=1e-9)
    assert result["kt_frac_pct_per_ns"] == pytest.approx(1.0, rel=1e-9)
    assert result["fine_low_pct"] == pytest.approx(-7.0)
    assert result["fine_high_pct"] == pytest.approx(7.0)
    assert result["center_span_low_pct"] == pytest.approx(20.0)
    assert result["center_span_high_pct"] == pytest.approx(18.0)
    assert result["center_lsb_ppm"] == pytest.approx(math.log(708 / 480) / 2047 * 1e6)


def test_gain_narrow_span_known_answer():
    # 600 MHz, -1.3 % and +1.22 % over -7 and +7 ns: the chord is 0.18 %/ns
    result = osc.gain_figures(600e6, 592.2e6, 607.32e6, 400e6, 760e6)
    assert result["kt_mhz_per_ns"] == pytest.approx(1.08, rel=1e-9)
    assert result["kt_frac_pct_per_ns"] == pytest.approx(0.18, rel=1e-9)
    assert result["fine_low_pct"] == pytest.approx(-1.3)
    assert result["fine_high_pct"] == pytest.approx(1.22)


def test_gain_points_stay_inside_pfd2_span():
    # +-7 ns of PFD2 offset is +-0.42 V at the V-to-I inputs with a 1.2 V swing
    assert osc.OFFSET_END * 1.2 / osc.REF_PERIOD == pytest.approx(0.42)
    assert sorted(offset for _, offset in osc.FINE_POINTS) == [-osc.OFFSET_END, 0.0, osc.OFFSET_END]
    assert {code for code, _ in osc.FINE_POINTS} == {osc.CODE_MID}
    assert sorted(osc.CODE_POINTS) == [(0, 0.0), (osc.CODE_MAX, 0.0)]


def test_gain_points_settle_longer_than_band_points():
    def ns(text):
        assert text.endswith("n")
        return float(text[:-1])
    assert ns(osc.SETTLE_GAIN) >= 4 * ns(osc.SETTLE_BAND)


def test_gain_swapped_offset_raises():
    with pytest.raises(osc.FigureError):
        osc.gain_figures(600e6, 642e6, 558e6, 480e6, 708e6)


def test_gain_swapped_code_raises():
    with pytest.raises(osc.FigureError):
        osc.gain_figures(600e6, 558e6, 642e6, 708e6, 480e6)


@pytest.mark.parametrize("bad", [math.nan, -1.0, 0.0, None, "6e8"])
def test_gain_garbled_raises(bad):
    with pytest.raises(osc.FigureError):
        osc.gain_figures(bad, 558e6, 642e6, 480e6, 708e6)


def test_power_interpolates_between_bracketing_points():
    points = [(500e6, 1.0), (700e6, 2.0), (550e6, 1.2), (650e6, 1.6)]
    # 600 MHz lies between 550 (1.2 mA) and 650 MHz (1.6 mA), so 1.4 mA at 1.2 V
    assert osc.power_at(points, 600e6, 1.2) == pytest.approx(1.68)
    assert osc.power_at(points[::-1], 600e6, 1.2) == pytest.approx(1.68)


def test_power_outside_points_raises():
    with pytest.raises(osc.FigureError):
        osc.power_at([(500e6, 1.0), (550e6, 1.1)], 600e6, 1.2)
    with pytest.raises(osc.FigureError):
        osc.power_at([(500e6, math.nan), (700e6, 1.1)], 600e6, 1.2)


def dac_line(lsb=0.01, offset=20.0):
    return list(range(osc.CODE_MAX + 1)), [offset + lsb * code for code in range(osc.CODE_MAX + 1)]


def test_dac_ideal_line():
    codes, currents = dac_line()
    result = osc.dac_figures(codes, currents)
    assert result["center_dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["center_monotonic"] == 1.0
    assert result["center_lsb_current_ppm"] == pytest.approx(0.01 / 30.24 * 1e6)


@pytest.mark.parametrize("where, size", [(32, 0.5), (1024, -1.5), (1500, 2.0)])
def test_dac_worst_step_is_picked(where, size):
    codes, currents = dac_line()
    # one step of (1 + size) LSB, all codes from there on shifted
    currents = [value + (size * 0.01 if code >= where else 0.0) for code, value in zip(codes, currents)]
    result = osc.dac_figures(codes, currents)
    lsb = (currents[-1] - currents[0]) / osc.CODE_MAX
    assert result["center_dnl_code"] == where
    assert result["center_dnl_lsb"] == pytest.approx(abs((1 + size) * 0.01 / lsb - 1), rel=1e-6)
    assert result["center_monotonic"] == (0.0 if size < -1 else 1.0)


def test_dac_falling_current_raises():
    codes, currents = dac_line()
    with pytest.raises(osc.FigureError):
        osc.dac_figures(codes, currents[::-1])


def test_dac_short_or_garbled_raises():
    codes, currents = dac_line()
    with pytest.raises(osc.FigureError):
        osc.dac_figures(codes[:-1], currents[:-1])
    with pytest.raises(osc.FigureError):
        osc.dac_figures(codes[::-1], currents)
    currents[7] = math.nan
    with pytest.raises(osc.FigureError):
        osc.dac_figures(codes, currents)


def test_whole_codes_picks_every_split_row():
    split = 2
    codes = [index / split for index in range(osc.CODE_MAX * split + 1)]
    currents = [20.0 + 0.01 * code for code in codes]
    picked_codes, picked_currents = osc.whole_codes(codes, currents, split)
    assert picked_codes == list(range(osc.CODE_MAX + 1))
    assert picked_currents[3] == pytest.approx(20.03)
    assert osc.dac_figures(picked_codes, picked_currents)["center_dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_whole_codes_short_or_shifted_raises():
    split = 2
    codes = [index / split for index in range(osc.CODE_MAX * split + 1)]
    currents = [1.0] * len(codes)
    with pytest.raises(osc.FigureError):
        osc.whole_codes(codes[:-1], currents[:-1], split)
    with pytest.raises(osc.FigureError):
        osc.whole_codes(list(range(len(codes))), currents, split)
    with pytest.raises(osc.FigureError):
        osc.whole_codes(codes, currents[:-1], split)


def test_read_columns(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text(" v-sweep  i_code_ua\n 0.0 1.5\n 1.0 2.5e+00\n")
    assert osc.read_columns(path) == [[0.0, 1.0], [1.5, 2.5]]


def test_read_columns_fails(tmp_path):
    with pytest.raises(osc.FigureError):
        osc.read_columns(tmp_path / "missing.txt")
    path = tmp_path / "dac.txt"
    path.write_text(" v-sweep  i_code_ua\n")
    with pytest.raises(osc.FigureError):
        osc.read_columns(path)
    path.write_text(" v-sweep  i_code_ua\n 0.0 1.5\n 1.0 nan\n")
    with pytest.raises(osc.FigureError):
        osc.read_columns(path)
    path.write_text(" v-sweep  i_code_ua\n 0.0 1.5\n 1.0 abc\n")
    with pytest.raises(osc.FigureError):
        osc.read_columns(path)
    path.write_text(" v-sweep  i_code_ua\n 0.0 1.5 7.0\n")
    with pytest.raises(osc.FigureError):
        osc.read_columns(path)


def ring(code):
    """Zero-offset frequency of a band against the centering code, in Hz."""
    return 500e6 * (1 + code / 3000) ** 0.7


def nearest_code(target):
    return min(range(osc.CODE_MAX + 1), key=lambda code: abs(math.log(ring(code) / target)))


@pytest.mark.parametrize("target", [520e6, 600e6, 640e6, 681e6])
def test_center_code_known_answer(target):
    calls = []

    def measure(code):
        calls.append(code)
        return ring(code)

    assert abs(osc.center_code(measure, target) - nearest_code(target)) <= 1
    assert len(calls) <= 10


def test_center_code_ends():
    assert osc.center_code(ring, 400e6) == 0
    assert osc.center_code(ring, 900e6) == osc.CODE_MAX


def test_center_code_falling_or_garbled_raises():
    with pytest.raises(osc.FigureError):
        osc.center_code(lambda code: ring(osc.CODE_MAX - code), 600e6)
    with pytest.raises(osc.FigureError):
        osc.center_code(lambda code: math.nan if code == 0 else ring(code), 600e6)
    with pytest.raises(osc.FigureError):
        osc.center_code(lambda code: ring(code) if code in (0, osc.CODE_MAX) else None, 600e6)


def band_log(tmp_path, rows):
    path = tmp_path / "osc_bands.log"
    lines = ["Note: Autostop after 2.4e-08 s"]
    for band, f_mhz, i_ma in rows:
        lines += [f"band_index = {band:.10e}", f"band_f_mhz = {f_mhz:.10e}", f"band_i_ma = {i_ma:.10e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_bands_known_answer(tmp_path):
    path = band_log(tmp_path, [(0, 773.77, 1.805), (15, 271.37, 1.715), (8, 0.0, 0.0)])
    assert osc.read_bands(path) == {0: (773.77, 1.805), 15: (271.37, 1.715), 8: (0.0, 0.0)}


def test_read_bands_fail(tmp_path):
    with pytest.raises(osc.FigureError):
        osc.read_bands(tmp_path / "missing.log")
    for rows in ([], [(16, 300.0, 1.7)], [(2.5, 300.0, 1.7)], [(3, 300.0, 1.7), (3, 301.0, 1.7)]):
        with pytest.raises(osc.FigureError):
            osc.read_bands(band_log(tmp_path, rows))
    path = band_log(tmp_path, [(3, 300.0, 1.7)])
    path.write_text(path.read_text().replace("band_i_ma", "band_x_ma"))
    with pytest.raises(osc.FigureError):
        osc.read_bands(path)
    path = band_log(tmp_path, [(3, 300.0, 1.7)])
    path.write_text(path.read_text().replace("band_f_mhz = 3.0000000000e+02", "band_f_mhz = nan"))
    with pytest.raises(osc.FigureError):
        osc.read_bands(path)
