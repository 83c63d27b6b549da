import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import loop  # noqa: E402
import measure  # noqa: E402


# gain code

KS = [3.5, 4.0, 4.6, 5.2, 6.0, 6.8, 7.8, 9.0]


def test_gain_code_known_answer():
    # K_t 1.06 MHz/ns and r_D 0.9 want k_s = 5.53 for 1.4 MHz at N = 12: code 3
    # (5.2) is nearer than code 4 (6.0), and the wanted code lies between them
    code, wanted = loop.gain_code(1.06e15, 0.9, KS)
    assert code == 3 and 3.4 < wanted < 3.5
    # half the oscillator gain wants twice k_s, past the table's end
    code, wanted = loop.gain_code(0.53e15, 0.9, KS)
    assert code == 7 and wanted > 7.5
    code, wanted = loop.gain_code(2.12e15, 0.9, KS)
    assert code == 0 and wanted < -0.5


def test_gain_code_without_gain_or_table_fails():
    with pytest.raises(loop.PresetError):
        loop.gain_code(1e15, 0, KS)
    with pytest.raises(loop.PresetError):
        loop.gain_code(1e15, 0.9, KS[::-1])
    with pytest.raises(loop.PresetError):
        loop.gain_code(1e15, 0.9, [])


def test_ks_table_takes_both_channels():
    values = {f"pgen_ks_up_c{c}": k for c, k in enumerate(KS)}
    values.update({f"pgen_ks_dn_c{c}": k + 0.2 for c, k in enumerate(KS)})
    assert loop.ks_table(values) == pytest.approx([k + 0.1 for k in KS])
    del values["pgen_ks_dn_c5"]
    with pytest.raises(loop.PresetError):
        loop.ks_table(values)


# proportional share

def test_line_share_takes_mean_of_both_signs():
    assert loop.line_share({"r_d": 0.4, "r_d_up": 0.8, "r_d_dn": 1.0}) == pytest.approx(0.9)
    assert loop.line_share({"r_d_dn": 1.0, "r_d_up": 0.8}) == pytest.approx(0.9)
    assert loop.line_share({"r_d": 0.4}) == pytest.approx(0.4)


@pytest.mark.parametrize("line", [{}, {"r_d_up": 0.8}, {"r_d": 0.4, "r_d_dn": 1.0}])
def test_line_share_missing_fails(line):
    with pytest.raises(loop.PresetError):
        loop.line_share(line)


# start sequence

def test_main_pfd_released_after_the_edge_before_the_step():
    params = loop.loop_params({}, 12, 600e6)
    t_main = float(params["t_main"])
    assert loop.FIRST_EDGE - loop.T_REF < t_main < loop.FIRST_EDGE


def test_shift_moves_ring_start_and_divider_release_together():
    still = loop.loop_params({}, 12, 600e6)
    moved = loop.loop_params({}, 12, 600e6, shift=-0.4e-9)
    for key in ("t_en", "t_div"):
        assert float(moved[key]) - float(still[key]) == pytest.approx(-0.4e-9, abs=1e-15)
    for key in ("t_run", "t_main", "t_pfd2", "tstop"):
        assert moved[key] == still[key]


def write_wave(path, ref_edges, div_edges, stop=160e-9, step=10e-12):
    time = np.arange(0, stop, step)
    columns = [time]
    for edges in (ref_edges, div_edges):
        value = np.zeros_like(time)
        for edge in edges:
            value[(time >= edge) & (time < edge + 5e-9)] = 1.2
        columns.append(value)
    rows = "\n".join(" ".join(f"{x:.6e}" for x in row) for row in zip(*columns))
    path.write_text(" time ref_p div\n" + rows + "\n")
    return path


def test_first_divider_error_both_signs(tmp_path):
    ref = np.arange(1, 8) * 20e-9
    late = write_wave(tmp_path / "late.txt", ref, [141.6e-9])
    early = write_wave(tmp_path / "early.txt", ref, [139.3e-9])
    assert loop.first_divider_error(late, 1.2) == pytest.approx(1.6e-9, abs=20e-12)
    assert loop.first_divider_error(early, 1.2) == pytest.approx(-0.7e-9, abs=20e-12)


def test_first_divider_error_without_divider_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        loop.first_divider_error(write_wave(tmp_path / "none.txt", [20e-9, 40e-9], []), 1.2)


# checks of the bench

def test_bench_passes_a_clean_start():
    figures = {"first_pulse_ns": 0.6, "gain_code_wanted": 4, "preset_lock_error_ppm": -12.0}
    assert loop.bench_failures(figures) == []
    assert loop.bench_failures({"first_pulse_ns": 0.6}) == []
    # the fit aims at 25 ppm, but anything within 200 ppm holds
    figures["preset_lock_error_ppm"] = 150.0
    assert loop.bench_failures(figures) == []


@pytest.mark.parametrize("change", [
    {"first_pulse_ns": 1.3}, {"first_pulse_ns": math.nan},
    {"gain_code_wanted": 7.6}, {"gain_code_wanted": -0.6},
    {"preset_lock_error_ppm": 210.0}, {"preset_lock_error_ppm": -210.0},
    {"preset_lock_error_ppm": math.nan},
])
def test_bench_fails_each_check(change):
    figures = {"first_pulse_ns": 0.6, "gain_code_wanted": 4, "preset_lock_error_ppm": 5.0}
    figures.update(change)
    assert len(loop.bench_failures(figures)) == 1


def test_bench_without_first_pulse_fails():
    with pytest.raises(KeyError):
        loop.bench_failures({"gain_code_wanted": 4})


# reference with its frequency step

def test_reference_steps_its_period():
    edges = loop.reference_edges(200e-9, step_at=100e-9, step_ppm=1000)
    periods = np.diff(edges)
    assert edges[0] == pytest.approx(loop.T_REF_FIRST)
    assert periods[edges[:-1] < 100e-9] == pytest.approx(20e-9, rel=1e-9)
    assert periods[edges[:-1] >= 100e-9] == pytest.approx(20e-9 / 1.001, rel=1e-9)
    slower = np.diff(loop.reference_edges(200e-9, step_at=100e-9, step_ppm=-1000))
    assert slower[-1] == pytest.approx(20e-9 / 0.999, rel=1e-9)


def test_reference_without_step_is_plain():
    edges = loop.reference_edges(100e-9)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 20e-9), rel=1e-9)


def test_reference_source_has_real_edges(tmp_path):
    path = tmp_path / "ref.spice"
    rises = loop.reference_source(path, 1.2, 70e-9)
    points = [line.split()[1:] for line in path.read_text().splitlines() if line.startswith("+ ") and len(line.split()) == 3]
    values = [(float(a), float(b)) for a, b in points]
    assert [v for _, v in values[1:5]] == [0, 1.2, 1.2, 0]
    assert values[2][0] - values[1][0] == pytest.approx(100e-12)
    assert values[3][0] - values[1][0] == pytest.approx(10e-9)
    assert np.all(np.diff([time for time, _ in values]) > 0)
    assert rises[0] == pytest.approx(20e-9)


def test_reference_that_stops_first_fails():
    with pytest.raises(loop.PresetError):
        loop.reference_edges(10e-9)


# model against transistors, both steps

def step_runs(gain=1.0, sign=1.0, count=100, split=50):
    times = loop.T_REF * np.arange(count)
    n = np.arange(count, dtype=float)
    phase = 0.5e-9 * np.exp(-n[:split] / 8) * np.cos(n[:split] / 5)
    step = 0.1e-9 * np.exp(-(n[split:] - split) / 8) * np.sin((n[split:] - split) / 5)
    transistor = np.concatenate([phase, step])
    scaled = np.concatenate([sign * phase * gain, sign * step * gain])
    return times, transistor, scaled, times[split]


def test_step_agreement_known_answer():
    times, transistor, _, step_at = step_runs()
    assert loop.step_agreements(times, transistor, times, transistor, step_at) == pytest.approx((0, 0), abs=1e-9)


@pytest.mark.parametrize("gain,sign", [(2.0, 1.0), (0.5, 1.0), (1.0, -1.0)])
def test_step_agreement_catches_gain_and_sign(gain, sign):
    times, transistor, scaled, step_at = step_runs(gain, sign)
    phase, frequency = loop.step_agreements(times, scaled, times, transistor, step_at)
    assert phase > 20 and frequency > 20


def test_step_agreement_keeps_the_two_steps_apart():
    times, transistor, scaled, step_at = step_runs()
    wrong_step = transistor.copy()
    wrong_step[50:] *= 2
    phase, frequency = loop.step_agreements(times, wrong_step, times, transistor, step_at)
    assert phase == pytest.approx(0, abs=1e-9) and frequency > 20
    phase, frequency = loop.step_agreements(times, transistor, times, wrong_step, step_at)
    assert phase == pytest.approx(0, abs=1e-9) and frequency > 20


def test_step_agreement_needs_both_sides_and_aligned_edges():
    times, transistor, _, _ = step_runs()
    with pytest.raises(loop.model.ModelError):
        loop.step_agreements(times, transistor, times, transistor, times[5])
    with pytest.raises(loop.model.ModelError):
        loop.step_agreements(times + 8e-9, transistor, times, transistor, times[50])
    with pytest.raises(loop.model.ModelError):
        loop.step_agreements(times[:20], transistor[:20], times[:20], transistor[:20], times[10])


# main ring in the model at the preset

def test_model_ring_follows_band_and_centering():
    block = {"band_4_mid_mhz": 600.0, "center_span_low_pct": 10.0, "center_span_high_pct": 16.0}
    assert loop.model.ring_mhz(block, 4, 1024) == pytest.approx(600)
    assert loop.model.ring_mhz(block, 4, 2047) == pytest.approx(696)
    assert loop.model.ring_mhz(block, 4, 0) == pytest.approx(540)


def test_model_ring_without_band_fails():
    with pytest.raises(KeyError):
        loop.model.ring_mhz({"center_span_low_pct": 10.0, "center_span_high_pct": 16.0}, 4, 1024)


# centering code from settled runs

def dac_block(span_pct=16.0):
    return {"band_4_mid_mhz": 600.0, "center_span_low_pct": span_pct, "center_span_high_pct": span_pct}


def test_settled_center_lands_on_a_linear_dac():
    # the ring sits 0.5 % above the block parameters' band figure
    def ring(code):
        return 600e6 * 1.005 * (1 + (code - 1024) / 1024 * 0.16)
    code, freq, runs = loop.settled_center(ring, dac_block(), 4, 600e6)
    assert abs(freq / 600e6 - 1) < 1.6e-4
    assert code == pytest.approx(1024 - 0.005 / 1.005 / 0.16 * 1024, abs=1)
    assert runs == 2


def test_settled_center_takes_the_secant_when_the_dac_is_flatter():
    # the DAC gives half the slope that the block parameters say
    def ring(code):
        return 600e6 * (1 - 0.004 + (code - 1024) / 1024 * 0.08)
    code, freq, runs = loop.settled_center(ring, dac_block(), 4, 600e6)
    assert runs == 3
    assert abs(freq / 600e6 - 1) < loop.CENTER_WINDOW


def test_settled_center_keeps_the_best_run_on_a_flat_dac():
    seen = []

    def ring(code):
        seen.append(code)
        return 598e6 if code < 1040 else 601e6
    code, freq, runs = loop.settled_center(ring, dac_block(), 4, 600e6)
    assert freq == 601e6 and code >= 1040
    assert runs == len(seen) <= loop.CENTER_RUNS


def test_settled_center_fails_outside_the_dac():
    with pytest.raises(loop.model.ModelError):
        loop.settled_center(lambda code: 600e6, dac_block(1.0), 4, 800e6)
