import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import loop  # noqa: E402
import measure  # noqa: E402


# gain code

def test_gain_code_known_answer():
    # K_t 8 MHz/ns and r_D 0.9 want k_s = 0.524 for 1 MHz at N = 12, code 3.19;
    # 1.1 MHz would give code 4
    assert loop.gain_code(8e15, 0.9) == 3
    assert loop.gain_code(16e15, 0.9) == 1
    assert loop.gain_code(8e15, 0.9, crossover=1.1e6) == 4


def test_gain_code_is_not_clamped():
    assert loop.gain_code(2e15, 0.9) == 16
    assert loop.gain_code(200e15, 0.9) == -1


def test_gain_code_without_gain_fails():
    with pytest.raises(loop.PresetError):
        loop.gain_code(6e15, 0)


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
    edge = loop.first_edge(loop.T_RUN)
    assert edge - loop.T_REF < t_main < edge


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
    figures = {"first_pulse_ns": 2.2, "gain_code_wanted": 4, "preset_lock_error_ppm": -12.0}
    assert loop.bench_failures(figures) == []
    assert loop.bench_failures({"first_pulse_ns": 2.2}) == []


@pytest.mark.parametrize("change", [
    {"first_pulse_ns": 8.3}, {"first_pulse_ns": math.nan},
    {"gain_code_wanted": 8}, {"gain_code_wanted": -1},
    {"preset_lock_error_ppm": 30.0}, {"preset_lock_error_ppm": -30.0},
    {"preset_lock_error_ppm": math.nan},
])
def test_bench_fails_each_check(change):
    figures = {"first_pulse_ns": 2.2, "gain_code_wanted": 4, "preset_lock_error_ppm": 5.0}
    figures.update(change)
    assert len(loop.bench_failures(figures)) == 1


def test_bench_without_first_pulse_fails():
    with pytest.raises(KeyError):
        loop.bench_failures({"gain_code_wanted": 4})


# reference with a frequency step

def reference_edges(text):
    numbers = [float(x) for line in text.splitlines()[1:-1] for x in line[2:].split()]
    points = np.array(numbers).reshape(-1, 2)
    rising = points[1:][(points[1:, 1] > 0.6) & (points[:-1, 1] < 0.6)]
    return rising[:, 0] - 100e-12


def test_reference_matches_pulse_source_and_steps():
    text = loop.reference_source(1.2, 1e-6, step_at=0.5e-6, step_ppm=1000)
    edges = reference_edges(text)
    assert edges[0] == pytest.approx(20e-9, abs=1e-15)
    periods = np.diff(edges)
    before = edges[:-1] < 0.5e-6 - 1e-15
    assert np.allclose(periods[before], 20e-9, atol=1e-15)
    # 1000 ppm faster after the step, not 2000 and not slower
    assert np.allclose(periods[~before], 20e-9 / 1.001, atol=1e-15)


def test_reference_without_step_is_periodic():
    edges = reference_edges(loop.reference_source(1.2, 0.3e-6))
    assert np.allclose(np.diff(edges), 20e-9, atol=1e-15)


def test_deck_without_pulse_reference_fails(monkeypatch, tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text("* loop\nvref refsrc 0 dc 0\n.tran 1n 10n\n.end\n")
    monkeypatch.setattr(loop, "DECK", deck)
    with pytest.raises(loop.PresetError):
        loop.deck_text(1.2, 1e-6, step_at=0.5e-6)


# stand-in tuning law

def test_fitted_cells_sets_the_law():
    text = loop.fitted_cells(loop.sim.hand_cells(loop.BLOCKS), {"f0": 6.1e8, "v0": 0.56, "k1": -3e12, "k2": 1e13})
    assert ".param f0=610000000 v0=0.56 k1=-3e+12 k2=1e+13" in text
    assert text.count(".subckt main_ring ") == 1
    assert "sg13_lv_pmos w=4u l=0.26u" in text.split(".subckt main_ring ")[1].split(".ends")[0]


def test_fitted_cells_without_law_fails(monkeypatch, tmp_path):
    for name in loop.SETTLE_STANDINS:
        (tmp_path / f"{name}.sp").write_text(f".subckt {name} a b\n.ends {name}\n")
    monkeypatch.setattr(loop, "STANDIN", tmp_path)
    with pytest.raises(loop.PresetError):
        loop.fitted_cells("", {"f0": 1, "v0": 1, "k1": 1, "k2": 1})


# ten transistor cycles

def transistor_wave(errors, ratio=12, vdd=1.2, step=5e-12, extra_edge=None):
    """Reference, divider and output edges with the given divider errors, and a flat supply current."""
    start = 200e-9
    stop = start + (len(errors) + 0.25) * 20e-9
    time = np.arange(0, stop, step)
    ref = np.array([start + 20e-9 * k for k in range(len(errors) + 1)])
    div = ref[:len(errors)] + np.array(errors)
    out = []
    for a, b in zip(div[:-1], div[1:]):
        out += list(np.linspace(a, b, ratio, endpoint=False))
    out += list(np.arange(div[-1], stop, (div[-1] - div[-2]) / ratio))
    if extra_edge is not None:
        out.append(extra_edge)
    def square(edges, width):
        value = np.zeros_like(time)
        for edge in edges:
            value[(time >= edge) & (time < edge + width)] = vdd
        return value
    return {"time": time, "ref_p": square(ref, 10e-9), "div": square(div, 5e-9),
            "clk_out": square(np.sort(out), 0.4e-9), "idd": np.full_like(time, 2e-3)}


def test_transistor_run_known_answer():
    errors = list(np.linspace(1.2e-9, 0.5e-9, 10))
    figures = loop.transistor_figures(transistor_wave(errors), 1.2, 100e-9, 1e-9, 0.2e-9)
    assert figures["transistor_count_min"] == figures["transistor_count_max"] == 12
    assert figures["transistor_correction_ps"] == pytest.approx(700, abs=10)
    assert figures["transistor_ok"] == 1
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-3)


def test_transistor_run_wrong_sign_fails():
    errors = list(np.linspace(0.5e-9, 1.2e-9, 10))
    figures = loop.transistor_figures(transistor_wave(errors), 1.2, 100e-9, 1e-9, 0.2e-9)
    assert figures["transistor_correction_ps"] == pytest.approx(-700, abs=10)
    assert figures["transistor_ok"] == 0


def test_transistor_run_error_below_its_lock_fails():
    # the run starts on the wrong side of the settled error
    errors = list(np.linspace(-0.5e-9, -0.2e-9, 10))
    figures = loop.transistor_figures(transistor_wave(errors), 1.2, 100e-9, 1e-9, 0.2e-9)
    assert figures["transistor_ok"] == 0


def test_transistor_run_extra_edge_fails():
    errors = list(np.linspace(1.2e-9, 0.5e-9, 10))
    wave = transistor_wave(errors, extra_edge=200e-9 + 3 * 20e-9 + 0.7e-9 + 0.05e-9)
    figures = loop.transistor_figures(wave, 1.2, 100e-9, 1e-9, 0.2e-9)
    assert figures["transistor_count_max"] == 13
    assert figures["transistor_ok"] == 0


def test_transistor_run_too_short_fails():
    errors = list(np.linspace(1.2e-9, 0.5e-9, 6))
    with pytest.raises(measure.MeasureError):
        loop.transistor_figures(transistor_wave(errors), 1.2, 100e-9, 1e-9, 0.2e-9)
