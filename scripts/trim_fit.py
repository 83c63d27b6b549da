#!/usr/bin/env python3
"""Fit the integrating ring's trim preset (coarse, fine, fraction) at one corner.

Runs benches/int_ring.sp through scripts/sim.py. Under signoff the corner comes
from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the runs go to $SIGNOFF_DIR; by
hand give --corner and --dir.
"""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

BENCH = sim.ROOT / "benches" / "int_ring.sp"
LOCK_BENCH = sim.ROOT / "benches" / "int_ring_lock.sp"

COARSE_CODES = 256
FINE_CODES = 64
FINE_BITS = 6
REF_PERIOD = 20e-9

# Fine search and check run at the lock run's own time step (STEPS a ring
# cycle, 50 ps), because the ring's frequency moves with the step. The coarse
# search only has to land within a coarse step, so it runs at half of that.
STEPS = 400
COARSE_RUN = dict(steps=STEPS // 2, skip=2, cycles=6)
FINE_RUN = dict(steps=STEPS, skip=2, cycles=10)
CHECK_RUN = dict(steps=STEPS, skip=3, cycles=30)

# Lock-state runs carry the pulse generator and the line, four times the
# devices of the quiet ring, so they count fewer cycles. Sixteen cycles still
# resolve the dithered fraction to about 6 ppm.
LOCK_RUN = dict(steps=STEPS, skip=3, cycles=16)

# The step check compares one dither sequence at two time steps, so the
# dither cancels and eight cycles resolve the change.
STEP_CHECK_RUN = dict(steps=STEPS, skip=3, cycles=8)

# Switch charge makes a dithered code run a little slow, worst where many fine
# bits toggle on a carry. A check outside this window gets one corrected run.
CHECK_WINDOW_PPM = 15.0

# In lock the pulse generator drives both legs every reference cycle, which
# moves the ring by 100 to 700 ppm. The preset is moved by what the lock bench
# measures until it is within this window, in at most LOCK_RUNS runs. At
# T/(k_s r_I) near 90 ns, 50 ppm holds under 5 ps of static error.
LOCK_WINDOW_PPM = 50.0
LOCK_RUNS = 3

# Rough coarse slope and run-length margins. A run that is too short fails
# its measure and is repeated with the first-probe margin.
COARSE_SLOPE = 0.0025
FIRST_SLACK = 1.8
SLACK = 1.08


class FitError(ValueError):
    pass


def _check_frequency(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FitError(f"{what}: bad frequency {value!r}")
    return float(value)


def search_code(measure, codes, target, start, slope, rounds=3):
    """Largest code whose frequency is at or below target, for a rising f(code).

    measure(code) returns a frequency. Returns (lo, f_lo, hi, f_hi) with
    hi = lo + 1 and f_lo <= target < f_hi, and raises FitError when the
    measurements do not bracket the target (out of range or falling f).

    The crossing is estimated from the measured codes (a secant between the
    nearest codes either side, else the two nearest on one side, else the
    relative slope per code from start) and the pair floor(x), floor(x) + 1 is
    probed. After rounds estimates that do not close the bracket the search
    bisects, so a badly bent table costs a few probes more but still ends.
    Every probe lies strictly inside the open bracket, so the search ends.
    """
    if codes < 2:
        raise FitError("need at least two codes")
    target = _check_frequency(target, "target")
    if not slope > 0:
        raise FitError(f"bad slope {slope!r}")
    seen = {}
    low, high = -1, codes

    def probe(code):
        nonlocal low, high
        if code not in seen:
            seen[code] = _check_frequency(measure(code), f"code {code}")
        if seen[code] <= target:
            low = max(low, code)
        else:
            high = min(high, code)
        if low >= high:
            raise FitError(f"target {target:g} not bracketed: f falls between codes {high} and {low}")

    def estimate():
        below = sorted(c for c in seen if seen[c] <= target)
        above = sorted(c for c in seen if seen[c] > target)
        if below and above:
            a, b = below[-1], above[0]
        elif len(seen) >= 2:
            a, b = (below[-2:] if below else above[:2])
        else:
            code = next(iter(seen))
            return code + (target / seen[code] - 1) / slope
        if seen[b] == seen[a]:
            return None
        return a + (target - seen[a]) * (b - a) / (seen[b] - seen[a])

    probe(min(max(start, 0), codes - 1))
    while high - low > 1:
        x = estimate() if rounds > 0 else None
        rounds -= 1
        if x is None or not math.isfinite(x):
            probe((low + high) // 2)
            continue
        code = min(max(int(math.floor(x)), low + 1), high - 1)
        probe(code)
        if code + 1 < high:
            probe(code + 1)
    if low < 0 or high >= codes:
        edge = 0 if low < 0 else codes - 1
        raise FitError(f"target {target:g} not bracketed: f({edge})={seen[edge]:g}")
    return low, seen[low], high, seen[high]


def nearest(lo, f_lo, hi, f_hi, target):
    """The code of a bracket whose frequency is nearer the target."""
    return lo if abs(target - f_lo) <= abs(f_hi - target) else hi


def interpolate_frac(f_lo, f_hi, target):
    """Fraction of the way from f_lo to f_hi at which the target lies."""
    f_lo = _check_frequency(f_lo, "f_lo")
    f_hi = _check_frequency(f_hi, "f_hi")
    target = _check_frequency(target, "target")
    if f_hi <= f_lo:
        raise FitError(f"not rising: f_lo={f_lo:g}, f_hi={f_hi:g}")
    frac = (target - f_lo) / (f_hi - f_lo)
    if not 0.0 <= frac <= 1.0:
        raise FitError(f"target {target:g} outside [{f_lo:g}, {f_hi:g}]")
    return frac


def sigma_delta_bits(frac, count):
    """First-order modulator: add frac each reference cycle, the carry is the bit."""
    if not 0.0 <= frac <= 1.0 or count < 0:
        raise FitError(f"bad modulator input frac={frac!r}, count={count!r}")
    acc, bits = 0.0, []
    for _ in range(count):
        acc += frac
        bit = 1 if acc >= 1.0 else 0
        acc -= bit
        bits.append(bit)
    return bits


def fine_waveforms(fine, bits):
    """Per fine bit, the level in each reference cycle of fine + modulator bit."""
    codes = [fine + bit for bit in bits]
    if max(codes, default=fine) >= FINE_CODES:
        raise FitError(f"fine {fine} plus the modulator overflows")
    return [[(code >> i) & 1 for code in codes] for i in range(FINE_BITS)]


def pwl(levels, start, period, high, edge=100e-12):
    """PWL text for a level that may change at start + k * period."""
    points = [(0.0, levels[0] * high)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = start + k * period
            points.append((t, levels[k - 1] * high))
            points.append((t + edge, levels[k] * high))
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def expected_frequency(known, code, slope=COARSE_SLOPE):
    """Guess f(code) from the measured codes: interpolate, else extrapolate."""
    if not known:
        return None
    below = [c for c in known if c <= code]
    above = [c for c in known if c >= code]
    if below and above:
        lo, hi = max(below), min(above)
        if lo == hi:
            return known[lo]
        return known[lo] + (known[hi] - known[lo]) * (code - lo) / (hi - lo)
    near = max(below) if below else min(above)
    return known[near] * (1.0 + slope * (code - near))


def correct_frac(fine, frac, error_ppm, step_ppm):
    """Move the fraction against the measured error, carrying into the fine code."""
    if not step_ppm > 0 or not math.isfinite(error_ppm):
        raise FitError(f"bad correction input error={error_ppm!r}, step={step_ppm!r}")
    value = fine + frac - error_ppm / step_ppm
    value = min(max(value, 0.0), FINE_CODES - 1.0)
    fine = min(int(math.floor(value)), FINE_CODES - 2)
    return fine, value - fine


def shift_preset(fine, frac, error_ppm, step_ppm):
    """correct_frac for the lock shift, which must stay inside the fine range
    because the coarse code cannot move once the line shares are measured."""
    if not step_ppm > 0 or not math.isfinite(error_ppm):
        raise FitError(f"bad correction input error={error_ppm!r}, step={step_ppm!r}")
    value = fine + frac - error_ppm / step_ppm
    if not 0.0 <= value <= FINE_CODES - 1.0:
        raise FitError(f"a shift of {error_ppm:+.0f} ppm takes fine {fine} + {frac:.3f} "
                       f"to {value:.2f}, outside the fine range")
    return correct_frac(fine, frac, error_ppm, step_ppm)


def ppm(f, target):
    return (f / target - 1.0) * 1e6


# simulation side

def read_param(text, name):
    found = re.search(rf"^\.param\b.*?\b{name}=([0-9.eE+-]+)(n|u|p)?\b", text, re.M)
    if not found:
        raise FitError(f"bench has no {name} parameter")
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12, None: 1.0}[found.group(2)]
    return float(found.group(1)) * scale


class Runner:
    def __init__(self, rundir, header=None, cells=None, bench=BENCH, params=None):
        self.rundir = Path(rundir)
        self.header = header
        self.cells = cells
        self.count = 0
        self.name = Path(bench).name
        self.bench = Path(bench).read_text()
        self.params = dict(params or {})
        self.trun = read_param(self.bench, "trun")
        self.vdd = None
        self.figures = {}

    def folder(self, name):
        path = self.rundir / name
        sim.prepare(path, self.header, self.cells)
        return path

    def frequency(self, trim, fine, run, expect=None, dither=None):
        name = f"t{trim}_f{fine}_{run['steps']}" + ("_sd" if dither else "")
        path = self.folder(name)
        if self.vdd is None:
            self.vdd = sim.corner_vdd(path)
        params = dict(self.params, **run, trim=trim, fine=fine)
        if expect:
            params.update(expect=f"{1 / expect:.6g}", slack=SLACK)
        else:
            params.update(slack=FIRST_SLACK)
        text = self.bench
        if dither:
            for i, levels in enumerate(dither):
                if len(set(levels)) > 1:
                    source = pwl(levels, self.trun, REF_PERIOD, self.vdd)
                    text, hits = re.subn(rf"^Vf{i} f{i}s 0 .*$", f"Vf{i} f{i}s 0 {source}",
                                         text, flags=re.M)
                    if hits != 1:
                        raise FitError(f"bench has no fine{i} source to dither")
        deck = sim.write_deck(path, self.name, text, params)
        self.count += 1
        try:
            values = sim.run(path, deck)
        except sim.SimError:
            if not expect:
                raise
            return self.frequency(trim, fine, run, None, dither)
        if "f_mhz" not in values:
            raise FitError(f"no f_mhz from {deck}")
        if not dither:
            self.figures[(trim, fine, run["steps"])] = values
        return values["f_mhz"] * 1e6


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def dithered_frequency(runner, trim, fine, frac, target, run=CHECK_RUN):
    """Ring frequency at trim and fine + frac, the fraction from the modulator."""
    cycles = run["skip"] + run["cycles"] + 8
    levels = fine_waveforms(fine, sigma_delta_bits(frac, cycles))
    return _check_frequency(runner.frequency(trim, fine, run, target, dither=levels),
                            f"trim {trim} fine {fine} + {frac:.4f}")


def step_check_ppm(runner, trim, fine, frac, target, run=LOCK_RUN):
    """Frequency change of the preset when the time step is halved, in ppm."""
    full = dithered_frequency(runner, trim, fine, frac, target, run=run)
    half = dithered_frequency(runner, trim, fine, frac, target, run=dict(run, steps=2 * run["steps"]))
    return ppm(half, full)


def fit(runner, target, log=print):
    cpu0 = cpu_seconds()

    coarse_seen = {}

    def coarse(code):
        guess = expected_frequency(coarse_seen, code)
        f = coarse_seen[code] = runner.frequency(code, FINE_CODES // 2, COARSE_RUN, guess)
        log(f"# coarse {code}: {f / 1e6:.5f} MHz")
        return f

    lo, f_lo, hi, f_hi = search_code(coarse, COARSE_CODES, target, COARSE_CODES // 2 - 1, COARSE_SLOPE)
    trim = nearest(lo, f_lo, hi, f_hi, target)

    fine_seen = {}

    def fine_probe(code):
        guess = expected_frequency(fine_seen, code, COARSE_SLOPE / 32)
        if guess is None:
            guess = f_lo if trim == lo else f_hi
        f = fine_seen[code] = runner.frequency(trim, code, FINE_RUN, guess)
        log(f"# fine {code}: {f / 1e6:.6f} MHz")
        return f

    # The coarse runs took fine at mid-range, and a fine code is about a
    # 32nd of a coarse step. The time step moves the ring a little, so the
    # first fine run only starts the search.
    fine_slope = (f_hi / f_lo - 1) / 32
    f_trim = coarse_seen[trim]
    start = int(round(FINE_CODES // 2 + (target / f_trim - 1) / fine_slope))
    fine, f_fine, _, f_next = search_code(fine_probe, FINE_CODES, target, start, fine_slope)
    frac = interpolate_frac(f_fine, f_next, target)

    step = ppm(f_next, f_fine)

    def check(fine, frac):
        f = dithered_frequency(runner, trim, fine, frac, target)
        log(f"# check {fine} + {frac:.4f}: {f / 1e6:.6f} MHz, {ppm(f, target):+.1f} ppm")
        return f

    f_check = check(fine, frac)
    if abs(ppm(f_check, target)) > CHECK_WINDOW_PPM:
        fine, frac = correct_frac(fine, frac, ppm(f_check, target), step)
        f_check = check(fine, frac)
    return dict(trim=trim, fine=fine, frac=frac, f_mhz=f_check / 1e6,
                preset_error_ppm=ppm(f_check, target),
                coarse_step_ppm=ppm(f_hi, f_lo), fine_step_ppm=step,
                runs=runner.count, cpu_s=cpu_seconds() - cpu0)


def fit_lock(runner, target, preset, log=print):
    """Move the fine code and fraction of a quiet preset by the shift the ring
    shows in the lock state. The runner runs the lock bench at the loop's code.

    Returns the corrected fine and frac, the shift against the quiet check
    (lock_shift_ppm), the corrected error (lock_error_ppm) and the runs."""
    for key in ("trim", "fine", "frac", "preset_error_ppm", "fine_step_ppm"):
        if key not in preset:
            raise FitError(f"preset has no {key}")
    target = _check_frequency(target, "target")
    trim, fine, frac = preset["trim"], preset["fine"], preset["frac"]
    quiet_ppm = preset["preset_error_ppm"]
    if not math.isfinite(quiet_ppm):
        raise FitError(f"bad quiet error {quiet_ppm!r}")
    count = runner.count

    def check(fine, frac):
        f = dithered_frequency(runner, trim, fine, frac, target, run=LOCK_RUN)
        log(f"# lock {fine} + {frac:.4f}: {f / 1e6:.6f} MHz, {ppm(f, target):+.1f} ppm")
        return ppm(f, target)

    error = check(fine, frac)
    shift = error - quiet_ppm
    step = preset["fine_step_ppm"]
    for _ in range(LOCK_RUNS - 1):
        if abs(error) <= LOCK_WINDOW_PPM:
            break
        before = (fine + frac, error)
        fine, frac = shift_preset(fine, frac, error, step)
        error = check(fine, frac)

        # The steering pulses may change the fine step, so a further run takes
        # the step from the last two lock runs when they span a code or more.
        # A slope under half or over twice the quiet step is read noise: at slow
        # two runs 1.5 codes apart once read 28 ppm apart and the secant
        # overshot by 350 ppm.
        moved = fine + frac - before[0]
        slope = (error - before[1]) / moved if moved else 0.0
        if abs(moved) >= 1.0 and 0.5 * preset["fine_step_ppm"] <= slope <= 2.0 * preset["fine_step_ppm"]:
            step = slope
    return dict(fine=fine, frac=frac, lock_shift_ppm=shift, lock_error_ppm=error,
                runs=runner.count - count)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(sim.HAND_CORNERS), help="corner for a run by hand")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--dir", help="run folder")
    parser.add_argument("--target-mhz", type=float, default=50.0)
    parser.add_argument("--lock-code", type=int, choices=range(8),
                        help="then correct the preset in the lock state at this width code")
    args = parser.parse_args(argv)

    header = cells = None
    if args.corner:
        header = sim.hand_header(args.corner, args.vdd, args.temp)
        cells = sim.hand_cells(["int_ring", "bias", "pfd", "pulse_gen", "vcdl"])
        rundir = Path(args.dir or f"build/hand/trim_fit_{args.corner}")
    else:
        base = os.environ.get("SIGNOFF_DIR")
        if not base and not args.dir:
            raise SystemExit("give --corner (and --dir) or run under signoff")
        rundir = Path(args.dir or Path(base) / "trim_fit")

    target = args.target_mhz * 1e6
    result = fit(Runner(rundir, header, cells), target)
    keys = ["trim", "fine", "frac", "f_mhz", "preset_error_ppm", "coarse_step_ppm",
            "fine_step_ppm", "runs", "cpu_s"]
    if args.lock_code is not None:
        lock = fit_lock(Runner(rundir / "lock", header, cells, bench=LOCK_BENCH,
                               params=dict(code=args.lock_code)), target, result)
        result.update(lock_fine=lock["fine"], lock_frac=lock["frac"], lock_runs=lock["runs"],
                      preset_lock_shift_ppm=lock["lock_shift_ppm"],
                      preset_lock_error_ppm=lock["lock_error_ppm"], cpu_s=cpu_seconds())
        keys += ["lock_fine", "lock_frac", "preset_lock_shift_ppm", "preset_lock_error_ppm", "lock_runs"]
    for key in keys:
        value = result[key]
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
