import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pulse_gen as pg  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
STEP = 2e-12
EDGE = 40e-12


def pulse_train(time, starts, widths, high=VDD):
    """Trapezoid pulses whose widths at half height are the given widths."""
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start) / EDGE, 0, 1)
        fall = np.clip((time - start - width) / EDGE, 0, 1)
        value += high * (rise - fall)
    return value


def waves(code=5, offset_up=300e-12, offset_dn=300e-12, gain_up=1.0, gain_dn=1.0,
          memory=0.0, sag=0.0):
    """Ideal scaler waveforms: out = gain*k*in + offset, starting 0.2 ns after the input."""
    k = (code + 1) / 8
    time = np.arange(0, pg.T0 + len(pg.UP_WIDTHS) * pg.TREF, STEP)
    starts = [pg.T0 + i * pg.TREF - EDGE / 2 for i in range(len(pg.UP_WIDTHS))]
    wave = {"time": time}
    for name, out, outb, widths, offset, gain in (
            ("v(up)", "v(su)", "v(sub)", pg.UP_WIDTHS, offset_up, gain_up),
            ("v(dn)", "v(sd)", "v(sdb)", pg.DN_WIDTHS, offset_dn, gain_dn)):
        wave[name] = pulse_train(time, starts, widths)
        out_starts = [s + w + 0.2e-9 for s, w in zip(starts, widths)]
        out_widths = [gain * k * w + offset for w in widths]
        out_widths[pg.AFTER_LONG] *= 1 + memory
        wave[out] = pulse_train(time, out_starts, out_widths)
        busy = (wave[out] > VDD - 1e-3)
        wave[out] = wave[out] - sag * busy
        wave[outb] = VDD - pulse_train(time, out_starts, out_widths)
    return wave


def test_ideal_scaler():
    figures = pg.code_figures(waves(), 5, VDD)
    assert abs(figures["slope_err_pct"]) < 0.2
    assert figures["offset_up_ps"] == pytest.approx(300, abs=1)
    assert figures["offset_dn_ps"] == pytest.approx(300, abs=1)
    assert abs(figures["offset_mismatch_ps"]) < 0.5
    assert abs(figures["diff_err_pct"]) < 0.5
    assert abs(figures["memory_pct"]) < 0.2
    assert figures["droop_mv"] < 1


def test_double_gain_is_seen():
    figures = pg.code_figures(waves(code=2, gain_dn=2.0), 2, VDD)
    assert figures["slope_err_pct"] == pytest.approx(100, abs=1)


def test_wrong_code_is_seen():
    # widths made for code 5, judged as code 2: slope twice the ideal
    figures = pg.code_figures(waves(code=5), 2, VDD)
    assert figures["slope_err_pct"] == pytest.approx(100, abs=1)
    figures = pg.code_figures(waves(code=2), 5, VDD)
    assert figures["slope_err_pct"] == pytest.approx(-50, abs=1)


def test_mismatch_sign():
    figures = pg.code_figures(waves(offset_up=310e-12, offset_dn=300e-12), 5, VDD)
    assert figures["offset_mismatch_ps"] == pytest.approx(10, abs=0.5)
    figures = pg.code_figures(waves(offset_up=300e-12, offset_dn=310e-12), 5, VDD)
    assert figures["offset_mismatch_ps"] == pytest.approx(-10, abs=0.5)


def test_memory_and_droop():
    figures = pg.code_figures(waves(memory=0.1, sag=0.05), 5, VDD)
    assert figures["memory_pct"] == pytest.approx(10, abs=0.3)
    assert figures["droop_mv"] == pytest.approx(50, abs=2)


def test_worst_keeps_sign_in_both_orders():
    assert pg.worst([1.0, -3.0]) == -3.0
    assert pg.worst([-3.0, 1.0]) == -3.0
    assert pg.worst([2.0, -1.0]) == 2.0
    assert pg.worst([-1.0, 2.0]) == 2.0


def test_combine_picks_worst_code_in_both_orders():
    low = {"slope_err_pct": 1.0, "memory_pct": -4.0}
    high = {"slope_err_pct": -2.5, "memory_pct": 0.5}
    for order in ([low, high], [high, low]):
        assert pg.combine(order) == {"slope_err_pct": -2.5, "memory_pct": -4.0}


def test_missing_output_pulse_fails():
    wave = waves()
    wave["v(sd)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        pg.code_figures(wave, 5, VDD)


def test_extra_pulse_fails():
    wave = waves()
    extra = pulse_train(wave["time"], [pg.T0 + 3 * pg.TREF + 12e-9], [0.5e-9])
    wave["v(su)"] = wave["v(su)"] + extra
    with pytest.raises(MeasureError):
        pg.code_figures(wave, 5, VDD)


def test_wrong_train_fails():
    wave = waves()
    wave["v(up)"] = pulse_train(wave["time"], [pg.T0 + i * pg.TREF for i in range(11)], [1e-9] * 11)
    with pytest.raises(MeasureError):
        pg.code_figures(wave, 5, VDD)


def test_empty_inputs_fail():
    with pytest.raises(MeasureError):
        pg.worst([])
    with pytest.raises(MeasureError):
        pg.worst([1.0, float("nan")])
    with pytest.raises(MeasureError):
        pg.combine([])


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        pg.read_wrdata(tmp_path / "pulse_gen.dat", pg.SIGNALS)
