import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
T_OUT = T_REF / 12


def square_wave(edges_rise, edges_fall, stop, step=5e-12, vdd=1.2):
    """Sampled square wave with the given rising and falling edge times and 20 ps ramps."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    events = sorted([(t, 1) for t in edges_rise] + [(t, 0) for t in edges_fall])
    level, ramp = 0.0, 20e-12
    for t_edge, new in events:
        rising = new == 1
        during = (time >= t_edge - ramp / 2) & (time < t_edge + ramp / 2)
        after = time >= t_edge + ramp / 2
        frac = (time[during] - (t_edge - ramp / 2)) / ramp
        value[during] = vdd * (frac if rising else 1 - frac)
        value[after] = vdd * new
        level = new
    return time, value


# edges and crossings

def test_crossings_rising_and_falling():
    time, value = square_wave([1e-9, 3e-9], [2e-9, 4e-9], 5e-9)
    assert np.allclose(measure.crossings(time, value, 0.6, rising=True), [1e-9, 3e-9], atol=1e-13)
    assert np.allclose(measure.crossings(time, value, 0.6, rising=False), [2e-9, 4e-9], atol=1e-13)


def test_crossings_unequal_arrays_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


# phase error

def test_phase_error_sign_and_size():
    ref = np.arange(10) * T_REF
    div = ref + 2e-9
    times, errors = measure.phase_errors(ref, div, T_REF)
    assert np.allclose(errors, 2e-9)
    times, errors = measure.phase_errors(div, ref, T_REF)
    assert np.allclose(errors, -2e-9)


def test_phase_error_no_edges_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], [1e-9], T_REF)


# lock verdict

def lock_case(deviations):
    ref = np.arange(100) * T_REF
    errors = np.full(ref.size, 30e-12)
    errors[60] += deviations[0]
    errors[80] += deviations[1]
    return measure.lock_figures(ref, ref, errors, ref[50], ref[99] + T_REF / 2)


def test_lock_worst_deviation_either_order():
    for pair in ((90e-12, -130e-12), (-130e-12, 90e-12)):
        figures = lock_case(pair)
        assert figures["locked"] == 0
        assert figures["deviation_s"] == pytest.approx(129.2e-12, abs=0.2e-12)
    for pair in ((60e-12, -80e-12), (-80e-12, 60e-12)):
        assert lock_case(pair)["locked"] == 1


def test_lock_mean_is_static_error():
    figures = lock_case((0, 0))
    assert figures["mean_s"] == pytest.approx(30e-12)


def test_lock_missing_edge_is_not_lock():
    ref = np.arange(100) * T_REF
    errors = np.zeros(100)
    keep = np.ones(100, bool)
    keep[70] = False
    figures = measure.lock_figures(ref, ref[keep], errors[keep], ref[50], ref[99] + T_REF / 2)
    assert figures["locked"] == 0


# reference spur

def modulated_edges(amplitude, stop=1.2e-6, phase=0.3):
    edges, t = [], 0.0
    k = 0
    while t < stop:
        t = k * T_OUT + amplitude * math.sin(2 * math.pi * F_REF * k * T_OUT + phase)
        edges.append(t)
        k += 1
    return np.array(edges)


def test_spur_known_answer():
    amplitude = 1e-12
    expected = 20 * math.log10(math.pi * amplitude / T_OUT)
    spur = measure.spur_dbc(modulated_edges(amplitude), F_REF, 0.2e-6, 1.2e-6)
    assert spur == pytest.approx(expected, abs=0.1)


def test_spur_catches_factor_two():
    one = measure.spur_dbc(modulated_edges(1e-12), F_REF, 0.2e-6, 1.2e-6)
    two = measure.spur_dbc(modulated_edges(2e-12), F_REF, 0.2e-6, 1.2e-6)
    assert two - one == pytest.approx(6.02, abs=0.1)


def test_spur_uses_rising_edges():
    rise = modulated_edges(2e-12)
    fall = rise + T_OUT / 2
    fall = fall - 2e-12 * np.sin(2 * math.pi * F_REF * rise + 0.3)
    time, value = square_wave(rise[rise < 1.2e-6], fall[fall < 1.2e-6], 1.21e-6, step=4e-12)
    edges_rise = measure.crossings(time, value, 0.6, rising=True)
    edges_fall = measure.crossings(time, value, 0.6, rising=False)
    spur_rise = measure.spur_dbc(edges_rise, F_REF, 0.2e-6, 1.2e-6)
    spur_fall = measure.spur_dbc(edges_fall, F_REF, 0.2e-6, 1.2e-6)
    expected = 20 * math.log10(math.pi * 2e-12 / T_OUT)
    assert spur_rise == pytest.approx(expected, abs=0.3)
    assert spur_fall < expected - 20


def test_spur_too_few_edges_fails():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(modulated_edges(1e-12)[:20], F_REF, 0.2e-6, 1.2e-6)


# power

def test_power_known_answer():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, 1e-3, 5e-3)
    assert measure.average_power(time, current, 1.2, 1e-6, 2e-6) == pytest.approx(6e-3, rel=1e-2)
    assert measure.average_power(time, current, 1.2, 0, 0.9e-6) == pytest.approx(1.2e-3, rel=1e-2)


def test_power_interval_outside_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.ones_like(time), 1.2, 0.5e-6, 2e-6)


# waveform files

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time a ia\n 0 0 1e-3\n 1e-9 1.2 2e-3\n 2e-9 0 3e-3\n")
    wave = measure.read_wrdata(path, ["a", "ia"])
    assert np.allclose(wave["ia"], [1e-3, 2e-3, 3e-3])


def test_read_wrdata_drops_a_point_printed_twice(tmp_path):
    # two time points closer than wrdata's ten digits read equal; the first is kept
    path = tmp_path / "wave.txt"
    path.write_text(" time a\n 0 0\n 8.8018454996e-07 1.1\n 8.8018454996e-07 1.2\n 9e-07 0\n")
    wave = measure.read_wrdata(path, ["a"])
    assert np.allclose(wave["time"], [0, 8.8018454996e-07, 9e-07])
    assert np.allclose(wave["a"], [0, 1.1, 0])


@pytest.mark.parametrize("text", [
    "",
    " time a\n 0 0\n",
    " time a\n 0 0\n 1e-9 x\n 2e-9 1\n",
    " time a\n 0 0\n 1e-9 1 7\n 2e-9 1\n",
    " time a\n 0 0\n 1e-9 nan\n 2e-9 1\n",
    " time b\n 0 0\n 1e-9 1\n 2e-9 1\n",
    " time a\n 0 0\n 2e-9 1\n 1e-9 1\n",
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


# first detector pulse

def detector_pulses(up_edges, dn_edges, stop=60e-9):
    time, up = square_wave(*up_edges, stop)
    _, dn = square_wave(*dn_edges, stop)
    return time, up, dn


def test_first_pulse_takes_the_earlier_output():
    time, up, dn = detector_pulses(([40e-9], [42.2e-9]), ([42e-9], [42.2e-9]))
    start, width = measure.first_pulse(time, up, dn, 0.6, 30e-9)
    assert start == pytest.approx(40e-9, abs=1e-12)
    assert width == pytest.approx(2.2e-9, abs=1e-12)
    start, width = measure.first_pulse(time, dn, up, 0.6, 30e-9)
    assert width == pytest.approx(2.2e-9, abs=1e-12)


def test_first_pulse_ignores_pulses_before_release():
    time, up, dn = detector_pulses(([20e-9, 40e-9], [21.5e-9, 40.2e-9]), ([40.05e-9], [40.2e-9]))
    start, width = measure.first_pulse(time, up, dn, 0.6, 30e-9)
    assert width == pytest.approx(0.2e-9, abs=1e-12)


def test_first_pulse_that_never_ends_is_infinite():
    time, up, dn = detector_pulses(([35e-9], []), ([], []))
    assert measure.first_pulse(time, up, dn, 0.6, 30e-9)[1] == math.inf


def test_first_pulse_missing_or_high_fails():
    time, up, dn = detector_pulses(([], []), ([], []))
    with pytest.raises(measure.MeasureError):
        measure.first_pulse(time, up, dn, 0.6, 30e-9)
    time, up, dn = detector_pulses(([20e-9], []), ([], []))
    with pytest.raises(measure.MeasureError):
        measure.first_pulse(time, up, dn, 0.6, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.first_pulse(time, up[:-5], dn, 0.6, 30e-9)


# duty cycle

def test_duty_known_answer_and_sense():
    period = 1 / 0.6e9
    rises = np.arange(6) * period + 0.1e-9
    falls = rises + 0.42 * period
    time, value = square_wave(rises, falls, rises[-1] + period)
    found = measure.duty_cycles(measure.crossings(time, value, 0.6, True),
                                measure.crossings(time, value, 0.6, False))
    assert found.size == 5
    assert np.allclose(found, 0.42, atol=1e-3)
    swapped = measure.duty_cycles(measure.crossings(time, value, 0.6, False),
                                  measure.crossings(time, value, 0.6, True))
    assert np.allclose(swapped, 0.58, atol=1e-3)


def test_duty_missing_edge_fails():
    rises = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.duty_cycles(rises, [0.5, 2.5])
    with pytest.raises(measure.MeasureError):
        measure.duty_cycles(rises[:1], [0.5])
