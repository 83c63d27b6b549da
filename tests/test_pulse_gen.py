import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pulse_gen as pg  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
STEP = 5e-12
EDGE = 40e-12
DELAY = 0.2e-9
CAP = 6.5e-9


def pulse_train(time, starts, widths, high=VDD):
    """Trapezoid pulses whose widths at half height are the given widths."""
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start) / EDGE, 0, 1)
        fall = np.clip((time - start - width) / EDGE, 0, 1)
        value += high * (rise - fall)
    return value


def waves(gain_up=5.0, gain_dn=5.0, offset_up=100e-12, offset_dn=100e-12, memory=0.0, sag=0.0):
    """Ideal amplifier: out = gain*in + offset, capped, starting DELAY after the input."""
    starts = [pg.T0 + s * pg.TREF - EDGE / 2 for s in pg.SLOTS]
    time = np.arange(0, starts[-1] + pg.TREF, STEP)
    wave = {"time": time}
    for name, out, outb, widths, gain, offset in (
            ("v(up)", "v(su)", "v(sub)", pg.UP_WIDTHS, gain_up, offset_up),
            ("v(dn)", "v(sd)", "v(sdb)", pg.DN_WIDTHS, gain_dn, offset_dn)):
        wave[name] = pulse_train(time, starts, widths)
        out_starts = [s + DELAY for s in starts]
        out_widths = [min(gain * w + offset, CAP) for w in widths]
        for i in pg.AFTER_LONG:
            out_widths[i] += memory
        wave[out] = pulse_train(time, out_starts, out_widths)
        busy = wave[out] > VDD - 1e-3
        wave[out] = wave[out] - sag * busy
        wave[outb] = VDD - pulse_train(time, out_starts, out_widths)
    return wave


def test_known_answer():
    figures = pg.code_figures(waves(), VDD)
    assert figures["ks"] == pytest.approx(5.0, rel=1e-3)
    assert figures["ks_up"] == pytest.approx(5.0, rel=1e-3)
    assert figures["ks_dn"] == pytest.approx(5.0, rel=1e-3)
    assert figures["offset_up_ps"] == pytest.approx(100, abs=2)
    assert figures["offset_dn_ps"] == pytest.approx(100, abs=2)
    # 1.2 ns gives 6.1 ns, 1.4 ns is capped 8.5 % short of the line
    assert figures["linear_ns"] == pytest.approx(6.1, abs=0.01)
    assert figures["end_ns"] == pytest.approx(6.7, abs=0.01)
    assert figures["reset_out_ps"] == pytest.approx(1350, abs=2)
    assert abs(figures["reset_mismatch_ps"]) < 1
    assert abs(figures["memory_ps"]) < 1
    assert figures["droop_mv"] < 1


def test_double_gain_on_one_channel():
    figures = pg.code_figures(waves(gain_dn=10.0), VDD)
    assert figures["ks_up"] == pytest.approx(5.0, rel=1e-3)
    assert figures["ks_dn"] == pytest.approx(10.0, rel=1e-3)
    assert figures["ks"] == pytest.approx(7.5, rel=1e-3)


def test_channels_keep_their_names_in_both_orders():
    figures = pg.code_figures(waves(gain_up=5.0, gain_dn=6.0), VDD)
    assert figures["ks_up"] == pytest.approx(5.0, rel=1e-3)
    assert figures["ks_dn"] == pytest.approx(6.0, rel=1e-3)
    figures = pg.code_figures(waves(gain_up=6.0, gain_dn=5.0), VDD)
    assert figures["ks_up"] == pytest.approx(6.0, rel=1e-3)
    assert figures["ks_dn"] == pytest.approx(5.0, rel=1e-3)


def test_offsets_and_reset_mismatch_keep_their_sign():
    figures = pg.code_figures(waves(offset_up=110e-12, offset_dn=100e-12), VDD)
    assert figures["offset_up_ps"] == pytest.approx(110, abs=2)
    assert figures["offset_dn_ps"] == pytest.approx(100, abs=2)
    assert figures["reset_mismatch_ps"] == pytest.approx(10, abs=1)
    figures = pg.code_figures(waves(offset_up=100e-12, offset_dn=110e-12), VDD)
    assert figures["reset_mismatch_ps"] == pytest.approx(-10, abs=1)


def test_memory_and_droop():
    figures = pg.code_figures(waves(memory=50e-12, sag=0.05), VDD)
    assert figures["memory_ps"] == pytest.approx(50, abs=2)
    assert figures["droop_mv"] == pytest.approx(50, abs=2)


def test_summary_steps_and_mismatch():
    per_code = {}
    for code, ks in enumerate([3.5, 4.0, 4.6]):
        per_code[code] = {"ks": ks, "ks_up": ks * 1.02, "ks_dn": ks, "end_ns": 6.5 + code / 10,
                          "reset_out_ps": 1000 + code, "reset_mismatch_ps": -5.0 + code,
                          "linear_ns": 6.2 - code / 10, "memory_ps": 1.0, "droop_mv": 2.0}
    result = pg.summary(per_code)
    assert result["ks_step_max_pct"] == pytest.approx(15.0, abs=0.01)
    assert result["ks_step_min_pct"] == pytest.approx(14.29, abs=0.01)
    assert result["channel_mismatch_max_pct"] == pytest.approx(2.0, abs=0.01)
    assert result["end_max_ns"] == pytest.approx(6.7)
    assert result["linear_min_ns"] == pytest.approx(6.0)
    assert result["reset_mismatch_max_ps"] == pytest.approx(-5.0)


def test_summary_sees_a_falling_step():
    per_code = {0: {"ks": 4.0}, 1: {"ks": 3.5}}
    for figures in per_code.values():
        figures.update(ks_up=figures["ks"], ks_dn=figures["ks"], end_ns=6, reset_out_ps=1000,
                       reset_mismatch_ps=0.0, linear_ns=6, memory_ps=0.0, droop_mv=1)
    assert pg.summary(per_code)["ks_step_min_pct"] == pytest.approx(-12.5)


def test_worst_keeps_sign_in_both_orders():
    assert pg.worst([1.0, -3.0]) == -3.0
    assert pg.worst([-3.0, 1.0]) == -3.0
    assert pg.worst([2.0, -1.0]) == 2.0
    assert pg.worst([-1.0, 2.0]) == 2.0


def test_channel_mismatch_worst_in_both_orders():
    base = dict(end_ns=6, reset_out_ps=1000, reset_mismatch_ps=0.0, linear_ns=6, memory_ps=0.0, droop_mv=1)
    low = dict(base, ks=5.0, ks_up=5.0, ks_dn=5.1)
    high = dict(base, ks=5.7, ks_up=6.0, ks_dn=5.7)
    for order in ((low, high), (high, low)):
        result = pg.summary({0: order[0], 1: order[1]})
        assert result["channel_mismatch_max_pct"] == pytest.approx(5.263, abs=0.01)


def test_fit_needs_inputs_in_range():
    with pytest.raises(MeasureError):
        pg.fit_line([2e-9, 3e-9, 4e-9], [10e-9, 15e-9, 20e-9])


def test_missing_output_pulse_fails():
    wave = waves()
    wave["v(sd)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        pg.code_figures(wave, VDD)


def test_extra_pulse_fails():
    wave = waves()
    extra = pulse_train(wave["time"], [pg.T0 + 3 * pg.TREF + 12e-9], [0.5e-9])
    wave["v(su)"] = wave["v(su)"] + extra
    with pytest.raises(MeasureError):
        pg.code_figures(wave, VDD)


def test_wrong_train_fails():
    wave = waves()
    starts = [pg.T0 + s * pg.TREF for s in pg.SLOTS]
    wave["v(up)"] = pulse_train(wave["time"], starts, [1e-9] * len(starts))
    with pytest.raises(MeasureError):
        pg.code_figures(wave, VDD)


def test_empty_inputs_fail():
    with pytest.raises(MeasureError):
        pg.worst([])
    with pytest.raises(MeasureError):
        pg.worst([1.0, float("nan")])
    with pytest.raises(MeasureError):
        pg.summary({})


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        pg.read_wrdata(tmp_path / "pulse_gen.dat", pg.SIGNALS)


def test_a_code_that_cannot_be_measured_fails_the_run(monkeypatch, capsys):
    good = pg.code_figures(waves(), VDD)

    def fake_run(code, args):
        if code == 1:
            raise MeasureError("no output in slot 16")
        return dict(good)

    monkeypatch.setattr(pg, "run_code", fake_run)
    assert pg.main(["--codes", "0,1"]) == 1
    captured = capsys.readouterr()
    assert "code0_ks = " in captured.out
    assert "code1_ks" not in captured.out
    assert "code 1 failed" in captured.err


def test_a_low_window_does_not_bend_the_fit(monkeypatch):
    # the window caps at 4 ns, below FIT_OUT_MAX: 0.8 and 1 ns inputs are capped
    monkeypatch.setattr(sys.modules[__name__], "CAP", 4e-9)
    figures = pg.code_figures(waves(), VDD)
    assert figures["ks"] == pytest.approx(5.0, rel=1e-3)
    assert figures["offset_up_ps"] == pytest.approx(100, abs=2)
    assert figures["end_ns"] == pytest.approx(4.2, abs=0.01)


# short train: every code in one run

SHORT_GAINS = (3.9, 4.3, 4.9, 5.5, 6.1, 7.0, 7.9, 8.8)


def short_waves(gains_up=SHORT_GAINS, gains_dn=SHORT_GAINS, offset_up=350e-12, offset_dn=350e-12, cap=CAP):
    """Ideal amplifier on the short train, gain by code, capped, starting DELAY after the input."""
    starts = [pg.T0 + s * pg.SHORT_TREF - EDGE / 2 for s in range(pg.SHORT_SLOTS)]
    time = np.arange(0, starts[-1] + pg.SHORT_TREF, STEP)
    widths = [w for group in pg.SHORT_WIDTHS for w in [pg.SHORT_SETTLE] + group] + [pg.SHORT_LONG]
    wave = {"time": time}
    for name, out, gains, offset in (("v(up)", "v(su)", gains_up, offset_up),
                                     ("v(dn)", "v(sd)", gains_dn, offset_dn)):
        wave[name] = pulse_train(time, starts, widths)
        codes = [s // pg.SHORT_GROUP for s in range(pg.SHORT_SLOTS - 1)] + [len(gains) - 1]
        out_widths = [min(gains[c] * w + offset, cap) for c, w in zip(codes, widths)]
        wave[out] = pulse_train(time, [s + DELAY for s in starts], out_widths)
    return wave


def test_short_known_answer():
    figures = pg.short_figures(short_waves(), VDD)
    for code, gain in enumerate(SHORT_GAINS):
        assert figures[f"code{code}_ks_up"] == pytest.approx(gain, rel=1e-3)
        assert figures[f"code{code}_ks_dn"] == pytest.approx(gain, rel=1e-3)
        assert figures[f"code{code}_offset_up_ps"] == pytest.approx(350, abs=3)
        assert figures[f"code{code}_offset_dn_ps"] == pytest.approx(350, abs=3)
    assert figures["end_max_ns"] == pytest.approx((DELAY + CAP) * 1e9, abs=0.01)


def test_short_codes_and_channels_keep_their_place():
    # neighbouring codes swapped on one channel, in both orders
    swapped = tuple(SHORT_GAINS[c ^ 1] for c in range(8))
    for up, dn in ((SHORT_GAINS, swapped), (swapped, SHORT_GAINS)):
        figures = pg.short_figures(short_waves(gains_up=up, gains_dn=dn, offset_up=300e-12, offset_dn=500e-12), VDD)
        for code in range(8):
            assert figures[f"code{code}_ks_up"] == pytest.approx(up[code], rel=1e-3)
            assert figures[f"code{code}_ks_dn"] == pytest.approx(dn[code], rel=1e-3)
            assert figures[f"code{code}_offset_up_ps"] == pytest.approx(300, abs=3)
            assert figures[f"code{code}_offset_dn_ps"] == pytest.approx(500, abs=3)


def test_short_widths_match_the_deck():
    text = pg.SHORT_DECK.read_text()
    for code, group in enumerate(pg.SHORT_WIDTHS):
        for i, width in enumerate(group):
            found = re.search(rf"\bw{code}_{i}=([0-9.]+)n", text)
            assert found, f"w{code}_{i}"
            assert float(found.group(1)) * pg.NS == pytest.approx(width, rel=1e-6)
    assert re.search(r"\bwlong=([0-9.]+)n", text).group(1) == f"{pg.SHORT_LONG / pg.NS:g}"
    assert re.search(r"\bwwarm=([0-9.]+)n", text).group(1) == f"{pg.SHORT_SETTLE / pg.NS:g}"
    assert re.search(r"\btref=([0-9.]+)n", text).group(1) == f"{pg.SHORT_TREF / pg.NS:g}"
    assert re.search(r"\bsettle=([0-9.]+)n", text).group(1) == f"{pg.SHORT_CODE_LEAD / pg.NS:g}"


def test_short_output_running_into_the_next_slot_fails():
    # at half the reference period an output of 10 ns reaches the next input
    with pytest.raises(MeasureError):
        pg.short_figures(short_waves(cap=10e-9, gains_up=(20.0,) * 8, gains_dn=(20.0,) * 8), VDD)


def test_short_missing_pulse_fails():
    wave = short_waves()
    wave["v(sd)"][wave["time"] > pg.T0 + 20 * pg.SHORT_TREF] = 0
    with pytest.raises(MeasureError):
        pg.short_figures(wave, VDD)


def test_short_wrong_train_fails():
    wave = short_waves()
    wave["v(up)"] = wave["v(dn)"] = short_waves()["v(up)"] * 0
    with pytest.raises(MeasureError):
        pg.short_figures(wave, VDD)


def test_short_all_capped_fails():
    # a cap below every output leaves no input in the fit
    with pytest.raises(MeasureError, match="fewer than three"):
        pg.short_figures(short_waves(cap=0.9e-9), VDD)
