import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import trim_fit as tf  # noqa: E402

TARGET = 50e6


def table(trim, fine=32):
    # rising, slightly bent, coarse step about 0.23 %, fine step 1/32 of it
    x = (trim + fine / 32) / 256
    return 50e6 * (0.68 + 0.6 * x + 0.05 * x * x)


def brute_lo(f, codes, target):
    return max(c for c in range(codes) if f(c) <= target)


def search(measure, codes, target, start=None, slope=tf.COARSE_SLOPE):
    return tf.search_code(measure, codes, target, codes // 2 - 1 if start is None else start, slope)


@pytest.mark.parametrize("target", [40e6, 47.3e6, 50e6, 51.234e6, 60e6])
def test_coarse_search_matches_brute_force(target):
    calls = []

    def measure(code):
        calls.append(code)
        return table(code)

    lo, f_lo, hi, f_hi = search(measure, 256, target)
    assert lo == brute_lo(table, 256, target)
    assert hi == lo + 1
    assert f_lo == table(lo) and f_hi == table(hi)
    assert f_lo <= target < f_hi
    assert len(calls) == len(set(calls))
    # bisection took 8 to 10
    assert len(calls) <= 6


@pytest.mark.parametrize("slope", [0.0008, 0.0025, 0.01])
@pytest.mark.parametrize("bend", [-0.9, 0.0, 3.0])
@pytest.mark.parametrize("target", [35e6, 49.99e6, 63e6])
def test_search_survives_a_wrong_slope_and_a_bent_table(slope, bend, target):
    def bent(code):
        x = code / 255
        return 50e6 * (0.68 + 0.6 * x + bend * 0.2 * x * x)

    calls = []

    def measure(code):
        calls.append(code)
        return bent(code)

    if not bent(0) <= target < bent(255):
        with pytest.raises(tf.FitError):
            search(measure, 256, target, slope=slope)
        return
    lo, _, hi, _ = search(measure, 256, target, slope=slope)
    assert lo == brute_lo(bent, 256, target) and hi == lo + 1
    assert len(calls) <= 14


def test_fine_search_and_fraction():
    trim = 120
    calls = []

    def measure(code):
        calls.append(code)
        return table(trim, code)

    target = table(trim, 37.25)
    # a start nine codes off, as when the coarse runs' time step moves the ring
    lo, f_lo, hi, f_hi = tf.search_code(measure, 64, target, 46, tf.COARSE_SLOPE / 32)
    assert (lo, hi) == (37, 38)
    assert tf.interpolate_frac(f_lo, f_hi, target) == pytest.approx(0.25, abs=0.01)
    assert len(calls) <= 4


def test_exact_hit_goes_low():
    target = table(100)
    lo, _, hi, _ = search(table, 256, target)
    assert (lo, hi) == (100, 101)


def test_search_at_the_ends():
    lo, _, hi, _ = search(table, 256, table(0))
    assert (lo, hi) == (0, 1)
    lo, _, hi, _ = search(table, 256, (table(254) + table(255)) / 2)
    assert (lo, hi) == (254, 255)


def test_nearest_picks_closer_end():
    assert tf.nearest(10, 49.9, 11, 50.2, 50.0) == 10
    assert tf.nearest(10, 49.8, 11, 50.05, 50.0) == 11


def test_falling_table_raises():
    with pytest.raises(tf.FitError):
        search(lambda code: table(255 - code), 256, TARGET)


def test_target_out_of_range_raises():
    with pytest.raises(tf.FitError):
        search(table, 256, 80e6)
    with pytest.raises(tf.FitError):
        search(table, 256, 20e6)


@pytest.mark.parametrize("bad", [float("nan"), -1.0, 0.0, "50e6", None, math.inf])
def test_garbled_measurement_raises(bad):
    with pytest.raises(tf.FitError):
        search(lambda code: bad, 256, TARGET)


def test_bad_slope_raises():
    with pytest.raises(tf.FitError):
        search(table, 256, TARGET, slope=0.0)


def test_interpolate_rejects_garbage():
    with pytest.raises(tf.FitError):
        tf.interpolate_frac(50.1e6, 49.9e6, TARGET)
    with pytest.raises(tf.FitError):
        tf.interpolate_frac(49.9e6, 49.95e6, TARGET)
    with pytest.raises(tf.FitError):
        tf.interpolate_frac(float("nan"), 50.1e6, TARGET)


def test_sigma_delta_known_pattern():
    assert tf.sigma_delta_bits(0.25, 8) == [0, 0, 0, 1, 0, 0, 0, 1]
    assert tf.sigma_delta_bits(0.0, 5) == [0] * 5
    assert tf.sigma_delta_bits(1.0, 5) == [1] * 5


@pytest.mark.parametrize("frac", [0.002, 0.1, 0.37, 0.5, 0.93])
def test_sigma_delta_mean(frac):
    count = 400
    bits = tf.sigma_delta_bits(frac, count)
    assert abs(sum(bits) / count - frac) <= 1.0 / count + 1e-12


def test_sigma_delta_rejects_garbage():
    with pytest.raises(tf.FitError):
        tf.sigma_delta_bits(1.5, 10)
    with pytest.raises(tf.FitError):
        tf.sigma_delta_bits(-0.1, 10)


def test_fine_waveforms_carry():
    levels = tf.fine_waveforms(37, [0, 1, 0, 1])
    # 37 = 100101, 38 = 100110
    assert levels[0] == [1, 0, 1, 0]
    assert levels[1] == [0, 1, 0, 1]
    assert levels[2] == [1, 1, 1, 1]
    assert levels[5] == [1, 1, 1, 1]
    with pytest.raises(tf.FitError):
        tf.fine_waveforms(63, [0, 1])


def test_pwl_edges():
    text = tf.pwl([0, 1, 1, 0], 5e-9, 20e-9, 1.2)
    assert text.startswith("PWL(0 0 ")
    assert "2.5e-08 0 2.51e-08 1.2" in text
    assert "6.5e-08 1.2 6.51e-08 0" in text


def test_expected_frequency():
    known = {100: 48e6, 140: 52e6}
    assert tf.expected_frequency(known, 120) == pytest.approx(50e6)
    assert tf.expected_frequency(known, 100) == 48e6
    assert tf.expected_frequency(known, 150) > 52e6
    assert tf.expected_frequency({}, 10) is None


def test_correct_frac():
    # 30 ppm slow with 75 ppm steps: move up 0.4 of a step
    assert tf.correct_frac(15, 0.5, -30.0, 75.0) == (15, pytest.approx(0.9))
    fine, frac = tf.correct_frac(15, 0.8, -30.0, 75.0)
    assert fine == 16 and frac == pytest.approx(0.2)
    fine, frac = tf.correct_frac(0, 0.1, 30.0, 75.0)
    assert fine == 0 and frac == 0.0
    fine, frac = tf.correct_frac(62, 0.9, -300.0, 75.0)
    assert fine == 62 and frac == 1.0
    with pytest.raises(tf.FitError):
        tf.correct_frac(10, 0.5, 10.0, 0.0)


# preset in the lock state

class LockRing:
    """Ring whose frequency follows the mean fine code of the dither, with a
    fixed offset in ppm for the steering pulses of the lock state."""

    def __init__(self, center, step_ppm, offset_ppm, reading="ring"):
        self.center = center
        self.step_ppm = step_ppm
        self.offset_ppm = offset_ppm
        self.reading = reading
        self.count = 0

    def frequency(self, trim, fine, run, expect=None, dither=None):
        self.count += 1
        if self.reading != "ring":
            return self.reading
        codes = [sum(bit[k] << i for i, bit in enumerate(dither)) for k in range(len(dither[0]))]
        code = sum(codes) / len(codes)
        return TARGET * (1 + ((code - self.center) * self.step_ppm + self.offset_ppm) * 1e-6)


def quiet(fine=20, frac=0.5, error=0.0, step=80.0):
    return dict(trim=120, fine=fine, frac=frac, preset_error_ppm=error, fine_step_ppm=step)


@pytest.mark.parametrize("offset, corrected", [(1000.0, 8.0), (-600.0, 28.0)])
def test_lock_shift_moves_preset_against_it(offset, corrected):
    # 1,000 ppm fast at 80 ppm a fine step takes 12.5 codes off 20.5
    ring = LockRing(20.5, 80.0, offset)
    lock = tf.fit_lock(ring, TARGET, quiet(), log=lambda line: None)
    assert lock["lock_shift_ppm"] == pytest.approx(offset, abs=3)
    assert lock["fine"] + lock["frac"] == pytest.approx(corrected, abs=0.05)
    assert abs(lock["lock_error_ppm"]) <= tf.LOCK_WINDOW_PPM
    assert lock["runs"] == 2


def test_lock_shift_is_counted_from_the_quiet_error():
    ring = LockRing(20.5, 80.0, 12.0 + 800.0)
    lock = tf.fit_lock(ring, TARGET, quiet(error=12.0), log=lambda line: None)
    assert lock["lock_shift_ppm"] == pytest.approx(800.0, abs=3)
    assert lock["fine"] + lock["frac"] == pytest.approx(20.5 - 812.0 / 80.0, abs=0.05)


def test_lock_within_window_keeps_preset():
    ring = LockRing(20.5, 80.0, 10.0)
    lock = tf.fit_lock(ring, TARGET, quiet(), log=lambda line: None)
    assert (lock["fine"], lock["frac"], lock["runs"]) == (20, 0.5, 1)


def test_lock_step_off_by_a_quarter_still_converges():
    ring = LockRing(20.5, 100.0, 1000.0)
    lock = tf.fit_lock(ring, TARGET, quiet(step=80.0), log=lambda line: None)
    assert abs(lock["lock_error_ppm"]) <= tf.LOCK_WINDOW_PPM
    assert lock["runs"] == 3


def test_lock_shift_outside_fine_range_raises():
    ring = LockRing(20.5, 80.0, 3000.0)
    with pytest.raises(tf.FitError):
        tf.fit_lock(ring, TARGET, quiet(), log=lambda line: None)


@pytest.mark.parametrize("bad", [float("nan"), -1.0, 0.0, None])
def test_lock_garbled_reading_raises(bad):
    with pytest.raises(tf.FitError):
        tf.fit_lock(LockRing(20.5, 80.0, 0.0, reading=bad), TARGET, quiet(), log=lambda line: None)


@pytest.mark.parametrize("key", ["fine", "fine_step_ppm", "preset_error_ppm"])
def test_lock_missing_preset_raises(key):
    preset = quiet()
    del preset[key]
    with pytest.raises(tf.FitError):
        tf.fit_lock(LockRing(20.5, 80.0, 0.0), TARGET, preset, log=lambda line: None)


def test_shift_preset_known_answer():
    assert tf.shift_preset(20, 0.5, 1000.0, 80.0) == (8, pytest.approx(0.0))
    assert tf.shift_preset(20, 0.5, -600.0, 80.0) == (28, pytest.approx(0.0))
    with pytest.raises(tf.FitError):
        tf.shift_preset(20, 0.5, float("nan"), 80.0)


# convergence of the time step

class SteppedRing:
    """Ring that runs slow by a fixed share per step size, as trapezoidal steps do."""

    def __init__(self, ppm_per_step):
        self.ppm_per_step = ppm_per_step
        self.runs = []

    def frequency(self, trim, fine, run, expect=None, dither=None):
        self.runs.append(run["steps"])
        return TARGET * (1 - self.ppm_per_step * 1e-6 * 400 / run["steps"])


def test_step_check_known_answer():
    ring = SteppedRing(200.0)
    change = tf.step_check_ppm(ring, 120, 20, 0.5, TARGET, run=dict(steps=400, skip=3, cycles=16))
    assert ring.runs == [400, 800]
    # 200 ppm slow at 400 steps, 100 ppm at 800: halving the step speeds it by 100 ppm
    assert change == pytest.approx(100.0, abs=0.1)


def test_step_check_sign_follows_the_ring():
    ring = SteppedRing(-150.0)
    change = tf.step_check_ppm(ring, 120, 20, 0.5, TARGET, run=dict(steps=400, skip=3, cycles=16))
    assert change == pytest.approx(-75.0, abs=0.1)


@pytest.mark.parametrize("bad", [0.0, float("nan"), -1.0])
def test_step_check_garbled_reading_raises(bad):
    ring = LockRing(20, 80.0, 0.0, reading=bad)
    with pytest.raises(tf.FitError):
        tf.step_check_ppm(ring, 120, 20, 0.5, TARGET)


def test_runner_keeps_the_figures_of_plain_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(tf.sim, "pdk_root", lambda: tmp_path)
    monkeypatch.setattr(tf.sim, "run", lambda folder, deck: {"f_mhz": 50.01, "first_edge_err_ns": -0.03})
    runner = tf.Runner(tmp_path / "fit", ".param vdd=1.2\n", "* no cells\n")
    assert runner.frequency(82, 43, tf.FINE_RUN) == pytest.approx(50.01e6)
    tf.dithered_frequency(runner, 82, 44, 0.5, TARGET)
    assert set(runner.figures) == {(82, 43, tf.STEPS)}
    assert runner.figures[(82, 43, tf.STEPS)]["first_edge_err_ns"] == -0.03


class NoisyLockRing(LockRing):
    """LockRing whose second reading comes out as a given ppm error."""

    def __init__(self, *args, second_ppm, **kwargs):
        super().__init__(*args, **kwargs)
        self.second_ppm = second_ppm

    def frequency(self, trim, fine, run, expect=None, dither=None):
        f = super().frequency(trim, fine, run, expect, dither)
        return TARGET * (1 + self.second_ppm * 1e-6) if self.count == 2 else f


@pytest.mark.parametrize("second", [-101.0, -300.0])
def test_lock_noisy_slope_keeps_the_quiet_step(second):
    # The ring sits 129 ppm slow at fine 20.5 with an 80 ppm step. A second
    # reading of -101 ppm after the move (slope 18 ppm a code) or of -300 ppm
    # (slope of the wrong sign) must not set the step of the third run.
    ring = NoisyLockRing(20.5 + 129.0 / 80.0, 80.0, 0.0, second_ppm=second)
    lock = tf.fit_lock(ring, TARGET, quiet(error=0.0, step=80.0), log=lambda line: None)
    assert ring.count == 3
    assert lock["fine"] + lock["frac"] == pytest.approx(20.5 + 129.0 / 80.0 - second / 80.0, abs=0.02)
