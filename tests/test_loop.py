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
