import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import buffer  # noqa: E402


def bank(top=900e6, step=1.08):
    """Band frequencies falling by step from top, and a counter of the runs."""
    calls = []

    def frequency(band):
        calls.append(band)
        return top / step ** band

    return frequency, calls


@pytest.mark.parametrize("first", [0, 5, 9, 15])
def test_pick_band_nearest_from_any_start(first):
    frequency, calls = bank(step=1.1)
    target = 0.6e9
    expected = min(range(16), key=lambda b: abs(math.log(900e6 / 1.1 ** b / target)))
    assert buffer.pick_band(frequency, target, first) == expected
    assert len(set(calls)) <= 6


def test_pick_band_takes_a_close_band_at_once():
    frequency, calls = bank(top=610e6)
    assert buffer.pick_band(frequency, 0.6e9, 0) == 0
    assert calls == [0]


def test_pick_band_between_two_bands_takes_the_nearer():
    frequency, _ = bank(top=1e9, step=1.1)
    # band 5 is 621 MHz and band 6 is 564 MHz
    assert buffer.pick_band(frequency, 0.6e9, 6) == 5
    assert buffer.pick_band(frequency, 0.6e9, 4) == 5
    assert buffer.pick_band(frequency, 0.58e9, 4) == 6


def test_pick_band_compares_neighbours_when_none_is_close():
    frequency, _ = bank(top=1e9, step=1.2)
    # bands 2 and 3 are 694 and 579 MHz, both over 4 % from the targets
    assert buffer.pick_band(frequency, 0.63e9, 0) == 3
    assert buffer.pick_band(frequency, 0.64e9, 5) == 2


def test_pick_band_stops_at_the_bank_end():
    frequency, _ = bank(top=500e6)
    assert buffer.pick_band(frequency, 0.6e9, 8) == 0


def test_duty_figures_worst_both_ways():
    low = {"duties": np.array([0.49, 0.50, 0.51])}
    high = {"duties": np.array([0.47, 0.53])}
    assert buffer.duty_figures({0.3e9: low, 0.6e9: high}) == pytest.approx((47, 53))
    assert buffer.duty_figures({0.3e9: high, 0.6e9: low}) == pytest.approx((47, 53))


def test_duty_figures_empty_fails():
    with pytest.raises(buffer.BufferError):
        buffer.duty_figures({})
    with pytest.raises(buffer.BufferError):
        buffer.duty_figures({0.3e9: {"duties": np.array([])}})


def write_clock(path, period, duty, stop, step=5e-12, vdd=1.2):
    time = np.arange(0, stop, step)
    phase = np.mod(time, period) / period
    value = np.where(phase < duty, vdd, 0.0)
    rows = "\n".join(f"{t:.6e} {v:.4f}" for t, v in zip(time, value))
    path.write_text(" time clk_out\n" + rows + "\n")
    return path


def test_cycle_figures_known_answer(tmp_path):
    path = write_clock(tmp_path / "wave.txt", 1 / 0.3e9, 0.46, 50e-9)
    found = buffer.cycle_figures(path, 1.2)
    assert found["f_hz"] == pytest.approx(0.3e9, rel=1e-3)
    assert np.allclose(found["duties"], 0.46, atol=2e-3)


def test_cycle_figures_short_run_fails(tmp_path):
    # two rising edges after the settling time, three needed
    path = write_clock(tmp_path / "wave.txt", 1 / 0.3e9, 0.5, 17.5e-9)
    with pytest.raises(buffer.ShortRunError):
        buffer.cycle_figures(path, 1.2)
    assert issubclass(buffer.ShortRunError, buffer.BufferError)


def test_mismatch_header_switches_every_section():
    header = buffer.mismatch_header("tt", 7)
    assert "mos_tt_mismatch" in header and "res_typ_mismatch" in header and "cap_typ_mismatch" in header
    assert ".option seed=7" in header


def test_control_inputs_ends_and_middle():
    assert buffer.control_inputs(0.0) == pytest.approx(buffer.MID)
    assert buffer.control_inputs(1.0) == pytest.approx((buffer.CONTROL_END, buffer.MID[1]))
    assert buffer.control_inputs(-1.0) == pytest.approx((buffer.MID[0], buffer.CONTROL_END))
    assert buffer.control_inputs(-3.0) == buffer.control_inputs(-1.0)


def test_tuned_control_both_directions():
    # 340 MHz at mid-range and 280 MHz at the slow end
    def slow_side(x):
        return 340e6 * (280 / 340) ** (-x)
    x = buffer.tuned_control(slow_side, 0.3e9)
    assert x < 0
    assert slow_side(x) == pytest.approx(0.3e9, rel=1e-9)

    def fast_side(x):
        return 580e6 * (640 / 580) ** x
    x = buffer.tuned_control(fast_side, 0.6e9)
    assert x > 0
    assert fast_side(x) == pytest.approx(0.6e9, rel=1e-9)


def test_tuned_control_out_of_reach_stays_at_the_end():
    assert buffer.tuned_control(lambda x: 360e6 * 1.05 ** x, 0.3e9) == -1.0


def test_first_band_from_the_band_near_300_mhz():
    assert buffer.first_band(0.3e9) == 14
    # mismatch samples at tt: band 13 read 304.9 MHz and band 3 was the one for 0.6 GHz,
    # band 15 read 295.2 MHz and band 5 was
    for band, read, expected in ((13, 304.9e6, 3), (15, 295.2e6, 5)):
        scale = read / (buffer.BAND0_HZ / buffer.BAND_STEP ** band)
        assert buffer.first_band(0.6e9, scale) == expected
