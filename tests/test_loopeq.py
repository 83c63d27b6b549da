import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import loopeq  # noqa: E402

KS = [3.5, 4.0, 4.6, 5.2, 6.0, 6.8, 7.8, 9.0]


def loop(**changes):
    values = dict(k_t=1.06e15, k_s=5.2, r_i=0.04, r_d=0.9, ratio=12, poles=(8e6, 13e6), latency=10.2e-9)
    values.update(changes)
    return loopeq.Loop(**values)


def test_zero_at_ri_over_rd_t():
    assert loop().zero_hz() == pytest.approx(0.04 / 0.9 * 50e6 / (2 * math.pi), rel=1e-12)
    assert loop(k_s=9.0).zero_hz() == loop(k_s=3.5).zero_hz()
    assert loop(r_i=0.08).zero_hz() == pytest.approx(2 * loop().zero_hz(), rel=1e-12)


def test_proportional_crossover_known_answer():
    plain = loop(r_i=0.0, poles=(), latency=0.0)
    expected = 1.06e15 * 5.2 * 0.9 / (2 * math.pi * 12 * 50e6)
    assert plain.crossover_hz() == pytest.approx(expected, rel=1e-6)
    assert loop(r_i=0.0, poles=(), latency=0.0, k_t=2.12e15).crossover_hz() == pytest.approx(2 * expected, rel=1e-6)


def test_whole_reference_tends_to_one_less_inverse_ks_rd():
    # well above the zero, well inside the crossover, and sT/2 small
    plain = loop(k_t=1.06e18, r_i=0.001, poles=(), latency=0.0)
    value = plain.whole_reference([1e6])[0]
    assert abs(value) == pytest.approx(1 - 1 / (5.2 * 0.9), rel=0.02)
    # the half period advance: at k_s r_D = 0.5 the factor is an all-pass in magnitude
    half = loop(k_t=1.06e18, k_s=0.5 / 0.9, r_i=1e-6, poles=(), latency=0.0)
    assert abs(half.whole_reference([1e6])[0] / half.main_loop([1e6])[0]) == pytest.approx(
        abs(1 - np.exp(2j * math.pi * 1e6 * 10e-9) / 0.5), rel=1e-3)


def test_architecture_loop_figures():
    found = loop()
    assert 1.2e6 < found.crossover_hz() < 1.5e6
    assert 50 < found.phase_margin_deg() < 65


def test_noise_transfers():
    found = loop()
    low = 2e3
    s = 2j * math.pi * low
    # below the zero a PFD2-entry source sees s T/(k_s r_I)
    assert abs(found.pfd2_entry([low])[0]) == pytest.approx(abs(s) * 20e-9 / (5.2 * 0.04), rel=0.02)
    # in band it is divided by k_s r_D
    assert abs(found.pfd2_entry([700e3])[0]) < 1 / (5.2 * 0.9) * 1.3
    assert abs(found.main_ring_entry([low])[0]) < 1e-3
    assert abs(found.main_ring_entry([50e6])[0]) == pytest.approx(1, abs=0.05)
    total = found.main_ring_entry([1e6])[0] + found.main_pfd_entry([1e6])[0]
    assert total == pytest.approx(1)


def test_gain_code_picks_nearest_and_catches_factor_two():
    plain = dict(r_i=0.0)
    per_code = [1.06e15 * k * 0.9 / (2 * math.pi * 600e6) for k in KS]
    for code, crossover in enumerate(per_code):
        assert loopeq.gain_code(1.06e15, 0.9, KS, crossover, 12, **plain) == code
    # K_t twice as large wants half the k_s, 4.5, nearest code 2
    assert loopeq.gain_code(2.12e15, 0.9, KS, per_code[7], 12, **plain) == 2
    assert loopeq.gain_code(1.06e15, 0.9, KS, 1.4e6, 12, r_i=0.04, poles=(8e6, 13e6), latency=10.2e-9) == 3
    # a tie goes to the higher code, in both orders of the table
    tie = math.sqrt(per_code[2] * per_code[3])
    assert loopeq.gain_code(1.06e15, 0.9, KS, tie, 12, **plain) == 3
    assert loopeq.gain_code(1.06e15, 0.9, KS[::-1], tie, 12, **plain) == 5


def test_bad_input_fails():
    with pytest.raises(loopeq.LoopError):
        loop(k_s=0.0)
    with pytest.raises(loopeq.LoopError):
        loop(r_d=math.nan)
    with pytest.raises(loopeq.LoopError):
        loop(poles=(8e6, -1.0))
    with pytest.raises(loopeq.LoopError):
        loop(ratio=True)
    with pytest.raises(loopeq.LoopError):
        loop().open_loop([0.0])
    with pytest.raises(loopeq.LoopError):
        loopeq.gain_code(1.06e15, 0.9, [], 1.4e6, 12)
    with pytest.raises(loopeq.LoopError):
        loop(k_t=1.0).crossover_hz()
