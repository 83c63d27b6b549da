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
    # K_t 6 MHz/ns and r_D 0.9 want k_s = 0.768 for 1.1 MHz at N = 12, code 5.1
    assert loop.gain_code(6e15, 0.9) == 5
    assert loop.gain_code(12e15, 0.9) == 2


def test_gain_code_is_not_clamped():
    assert loop.gain_code(2e15, 0.9) == 17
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
