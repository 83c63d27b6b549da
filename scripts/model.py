"""Model bench: block parameters at the corner, then the real-number model of the loop."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopeq  # noqa: E402
import measure  # noqa: E402
import params as block_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
TRIM_RTL = [ROOT / "rtl" / "int_trim.sv", ROOT / "rtl" / "trim_tracker.sv", ROOT / "rtl" / "ring_hold.sv",
            ROOT / "rtl" / "center_track.sv"]
FRAC_BITS = 18
RATIOS = range(6, 13)
WINDOW = 100e-12
TARGET_CROSSOVER = 1.4e6
COUNT_CODES = range(8)
FLAT_RATIO = 1.25

# R4-6: restart and start errors, k_s at both ends of the code, K_t spread
R46_RESTART_PCT = (-2.0, -1.0, 1.0, 2.0)
R46_START_NS = (-1.0, 0.0, 1.0)
R46_CODES = (0, 7)
R46_KT_SCALE = (0.8, 1.2)
R46_PFD2_NS = 8.0
R46_RELOCK_US = 3.0
CENTER_SPAN_MIN_PCT = 1.0
WANDER_SPAN = 10e-6
RING_FM_SETTLE_US = 3.0
RING_PROBE_PPM = 300.0
STATIC_TOLERANCE = 20e-12

# reference phase modulation sweep, MHz
PM_FREQUENCIES = (0.2, 0.4, 0.6, 0.8, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 4.0, 6.0)
PM_AMPLITUDE_PS = 100.0
PM_SETTLE_US = 2.0


class ModelError(RuntimeError):
    pass


# Presets -------------------------------------------------------------------

def kt_mhz_per_ns(params, f_mhz):
    """K_t at an output frequency, with K_t/f interpolated in log f as main_ring.sv does."""
    g6 = params["kt_mhz_per_ns_n6"] / params["f_n6_mhz"]
    g12 = params["kt_mhz_per_ns_n12"] / params["f_n12_mhz"]
    x = math.log(f_mhz / params["f_n6_mhz"]) / math.log(params["f_n12_mhz"] / params["f_n6_mhz"])
    x = min(1.0, max(0.0, x))
    return (g6 + (g12 - g6) * x) * f_mhz


def nearest_band(params, ratio):
    """Band whose mid-range frequency is nearest N f_ref."""
    target = ratio * params["f_ref_mhz"]
    return min(range(16), key=lambda band: abs(math.log(params[f"band_{band}_mid_mhz"] / target)))


def center_code(params, band, target_mhz):
    """Centering code that puts target_mhz at zero PFD2 offset in a band."""
    shift = target_mhz / params[f"band_{band}_mid_mhz"] - 1.0
    if min(params["center_span_low_pct"], params["center_span_high_pct"]) < CENTER_SPAN_MIN_PCT:
        # no working centering DAC: PFD2 holds the whole offset
        return 1024
    if shift >= 0:
        code = 1024 + shift / (params["center_span_high_pct"] * 1e-2) * 1023
    else:
        code = 1024 + shift / (params["center_span_low_pct"] * 1e-2) * 1024
    code = int(round(code))
    if not 0 <= code <= 2047:
        raise ModelError(f"{target_mhz:g} MHz: band {band} needs centering code {code}, outside 0 to 2047")
    return code


def band_and_center(params, ratio):
    """Band whose mid-range frequency is nearest N f_ref, and the centering code
    that puts N f_ref at zero PFD2 offset in it."""
    band = nearest_band(params, ratio)
    return band, center_code(params, band, ratio * params["f_ref_mhz"])


def shares(params):
    r_i = (params["r_i_up"] + params["r_i_dn"]) / 2
    r_d = (params["r_d_up"] + params["r_d_dn"]) / 2
    return r_i, r_d


def gain_code(params, ratio, crossover=TARGET_CROSSOVER):
    """Width code whose crossover of the small-signal loop lies nearest the target."""
    r_i, r_d = shares(params)
    f_out = ratio * params["f_ref_mhz"]
    try:
        return loopeq.gain_code(kt_mhz_per_ns(params, f_out) * 1e15, r_d, block_params.k_s_table(params),
                                crossover, ratio, f_ref=params["f_ref_mhz"] * 1e6, r_i=r_i,
                                poles=filter_poles(params), latency=latency(params))
    except loopeq.LoopError as error:
        raise ModelError(f"ratio {ratio}: no width code found ({error})") from None


def center_shift(params, code):
    if code >= 1024:
        return (code - 1024) / 1023 * params["center_span_high_pct"] * 1e-2
    return (code - 1024) / 1024 * params["center_span_low_pct"] * 1e-2


def ring_mhz(params, band, center):
    """Main ring frequency at a band's mid-range control and a centering code."""
    return params[f"band_{band}_mid_mhz"] * (1 + center_shift(params, center))


def main_delay_ns(params, preset, error_ns, first_periods=1, early=False):
    """Hold-back of the main ring and divider that puts the first divider edge
    error_ns after the reference edge first_periods after the restart. The
    ring's first rising edge comes half its period after en, and the divider's
    first edge N - 1 periods after that."""
    f_mhz = ring_mhz(params, preset["band"], preset["center"])
    delay = first_periods * 1e3 / params["f_ref_mhz"] + error_ns - (preset["ratio"] - 0.5) * 1e3 / f_mhz
    if delay < 0 and not early:
        raise ModelError(f"a start error of {error_ns} ns needs the main ring to start early")
    if delay <= -1e3 / params["f_ref_mhz"]:
        raise ModelError(f"a start error of {error_ns} ns needs the main ring a whole period early")
    return delay


def presets(params, ratio):
    band, center = band_and_center(params, ratio)
    return {
        "ratio": ratio, "band": band, "center": center, "code": gain_code(params, ratio),
        "trim": int(round(params["ring_trim"])), "fine": int(round(params["ring_fine"])),
        "frac": int(round(params["ring_frac"] * 2 ** FRAC_BITS)),
    }


# Small-signal loop ---------------------------------------------------------

def filter_poles(params):
    return (params["filter_pole1_mhz"] * 1e6, params["filter_pole2_mhz"] * 1e6)


def latency(params):
    return 0.5e-6 / params["f_ref_mhz"] + params["pfd_reset_ns"] * 1e-9


def small_signal(params, ratio, code):
    """The loop of scripts/loopeq.py with this corner's blocks at one code."""
    r_i, r_d = shares(params)
    f_out = ratio * params["f_ref_mhz"]
    return loopeq.Loop(k_t=kt_mhz_per_ns(params, f_out) * 1e15, k_s=block_params.k_s_table(params)[code],
                       r_i=r_i, r_d=r_d, ratio=ratio, f_ref=params["f_ref_mhz"] * 1e6,
                       poles=filter_poles(params), latency=latency(params))


def loop_gain(params, ratio, code, freqs_hz):
    return small_signal(params, ratio, code).open_loop(freqs_hz)


def ring_to_output(params, ratio, code, freqs_hz):
    """Divider edge shift (s) per unit fractional frequency offset of the
    integrating ring: its phase (1/s) enters PFD2, with an advance, so -1/(s P) L/(1 + L)."""
    s = 2j * math.pi * np.asarray(freqs_hz, dtype=float)
    return -small_signal(params, ratio, code).pfd2_entry(freqs_hz) / s


def crossover_hz(params, ratio, code):
    try:
        return small_signal(params, ratio, code).crossover_hz()
    except loopeq.LoopError:
        return None


def closed_loop(params, ratio, code, freqs_hz):
    return small_signal(params, ratio, code).main_loop(freqs_hz)


def closed_loop_whole(params, ratio, code, freqs_hz):
    return small_signal(params, ratio, code).whole_reference(freqs_hz)


# Measurements --------------------------------------------------------------

def response_figures(freqs_hz, transfer):
    """Peaking (dB) and -3 dB bandwidth (Hz) of a closed-loop response sampled
    at rising frequencies. The bandwidth is the first fall below -3 dB after
    the peak, interpolated in log frequency."""
    freqs = np.asarray(freqs_hz, dtype=float)
    gain_db = 20 * np.log10(np.abs(np.asarray(transfer)))
    if freqs.size < 3 or freqs.shape != gain_db.shape:
        raise ModelError("a response needs three or more points, one gain per frequency")
    if np.any(np.diff(freqs) <= 0) or not np.all(np.isfinite(gain_db)):
        raise ModelError("response frequencies must rise and gains be finite")
    peak = int(np.argmax(gain_db))
    level = -10 * math.log10(2)
    after = np.nonzero(gain_db[peak:] < level)[0]
    if after.size == 0:
        raise ModelError("the response never falls below -3 dB in the sweep")
    i = peak + after[0]
    if i == 0:
        raise ModelError("the response starts below -3 dB")
    x = np.log([freqs[i - 1], freqs[i]])
    bandwidth = math.exp(np.interp(-level, [-gain_db[i - 1], -gain_db[i]], x))
    return {"peaking_db": max(0.0, float(gain_db[peak])), "bandwidth_hz": bandwidth}


def sine_phasor(times, index, frequency):
    """Complex amplitude at frequency of edge times after a straight line fit in index."""
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.ones_like(times), index, np.cos(omega * times), np.sin(omega * times)])
    solution, *_ = np.linalg.lstsq(basis, times, rcond=None)
    return complex(solution[2], -solution[3])


def pm_transfer(ref_edges, div_edges, frequency, start, stop):
    """Closed-loop transfer from reference to divider phase at one modulation frequency."""
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    ref = ref[(ref >= start) & (ref <= stop)]
    div = div[(div >= start) & (div <= stop)]
    if ref.size < 16 or div.size < 16 or abs(ref.size - div.size) > 2:
        raise ModelError(f"{ref.size} reference and {div.size} divider edges in the window: not locked")
    ref_phasor = sine_phasor(ref, np.arange(ref.size, dtype=float), frequency)
    div_phasor = sine_phasor(div, np.arange(div.size, dtype=float), frequency)
    if abs(ref_phasor) == 0:
        raise ModelError("no reference modulation found")
    return div_phasor / ref_phasor


def read_edges(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"edge file {path} is missing")
    ref, div = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if len(parts) != 2 or parts[0] not in ("r", "d"):
            raise ModelError(f"{path}:{number}: unreadable line {line!r}")
        try:
            value = float(parts[1]) * 1e-9
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable time {parts[1]!r}") from None
        (ref if parts[0] == "r" else div).append(value)
    if not ref or not div:
        raise ModelError(f"edge file {path} has no reference or no divider edges")
    return np.array(ref), np.array(div)


def settle_figures(times, errors, start, stop, settled=1e-6, window=WINDOW):
    """Time from start until the phase error stays within window of its mean over
    the last settled seconds before stop; inf when the loop never gets there."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    final = (times >= stop - settled) & (times <= stop)
    if np.count_nonzero(final) < 8:
        return math.inf, math.nan, math.inf
    mean = float(np.mean(errors[final]))
    swing = float(np.max(errors[final]) - np.min(errors[final]))
    if np.max(np.abs(errors[final] - mean)) > window:
        return math.inf, mean, swing
    after = (times >= start) & (times <= stop)
    outside = np.nonzero(np.abs(errors[after] - mean) > window)[0]
    if outside.size == 0:
        return 0.0, mean, swing
    return float(times[after][outside[-1]] - start), mean, swing


# gain trim counts start from a static error under STEP_NULL_PS
STEP_NULL_PS = 3.0
STEP_NULL_TRY_PPM = 100.0
STEP_NULL_RUNS = 4


def sign_change_count(times, errors, step_time, sign):
    """Reference cycles from the first edge after step_time to the first edge
    whose phase error is against the step, once it has been with it, as the
    gain trim counts lead. sign is +1 for a longer count (divider late)."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if sign not in (1, -1):
        raise ModelError(f"step sign must be +1 or -1, not {sign!r}")
    after = np.nonzero(times > step_time)[0]
    if after.size < 2:
        raise ModelError("no edges after the step")
    first = after[0]
    signs = np.sign(errors[first:])

    # The long or short divider cycle starts at step_time, so the first edge
    # can still carry the error from before it.
    armed = np.nonzero(signs[1:] == sign)[0]
    if armed.size == 0:
        raise ModelError("the step left no phase error of its own sign")
    start = armed[0] + 1
    flipped = np.nonzero(signs[start:] == -sign)[0]
    if flipped.size == 0:
        raise ModelError("the phase error never changed sign after the step")
    return int(start + flipped[0])


def trim_count(times, lead_errors, step_time, sign):
    """Gain trim count of one phase step as the controller takes it: lead
    against zero, from the first divider edge after the step up to and
    including the first edge whose sign is against the step."""
    return sign_change_count(times, lead_errors, step_time, sign) + 1


def check_counts(counts, flat_ratio=FLAT_RATIO):
    """Gain trim counts by code, code 0 first, must fall with the code and the
    lowest code's must exceed the highest's by flat_ratio."""
    values = [float(x) for x in counts]
    if len(values) < 2 or not all(math.isfinite(x) and x > 0 for x in values):
        raise ModelError(f"gain trim counts must be positive numbers, got {values}")
    rises = [code for code in range(1, len(values)) if values[code] > values[code - 1]]
    if rises:
        raise ModelError(f"gain trim count rises from code {rises[0] - 1} to {rises[0]}: {values}")
    if values[0] < flat_ratio * values[-1]:
        raise ModelError(f"gain trim count is flat over the codes: {values}")


def target_count(crossovers_hz, counts, target_hz=TARGET_CROSSOVER):
    """Count at the target crossover, interpolated in log crossover between codes."""
    x = np.log(np.asarray(crossovers_hz, dtype=float))
    y = np.asarray(counts, dtype=float)
    if x.size != y.size or x.size < 2 or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ModelError("target count needs a finite crossover and count for every code")
    if np.any(np.diff(x) <= 0):
        raise ModelError("crossovers must rise with the code")
    goal = math.log(target_hz)
    if not x[0] <= goal <= x[-1]:
        raise ModelError(f"no code crosses over near {target_hz / 1e6:g} MHz "
                         f"({math.exp(x[0]) / 1e6:.2f} to {math.exp(x[-1]) / 1e6:.2f} MHz)")
    return float(np.interp(goal, x, y))


def code_at_count(counts, count):
    """Fractional code at which the counts, falling with the code, reach count."""
    values = np.asarray(counts, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(values) > 0):
        raise ModelError(f"counts must be finite and fall with the code, got {list(values)}")
    if not values[-1] <= count <= values[0]:
        raise ModelError(f"a count of {count:g} lies outside {values[-1]:g} to {values[0]:g}")
    return float(np.interp(-count, -values, np.arange(values.size, dtype=float)))


def controller_code(counts, count):
    """Code at which the controller's walk lands for a target count, as a
    fractional code clamped to the code's range, and whether it clamped."""
    values = np.asarray(counts, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(values) > 0):
        raise ModelError(f"counts must be finite and fall with the code, got {list(values)}")
    if not math.isfinite(count):
        raise ModelError(f"the controller's target count {count!r} is not a number")
    if count > values[0]:
        return 0.0, True
    if count < values[-1]:
        return float(values.size - 1), True
    return code_at_count(values, count), False


def controller_gain_sums(path):
    """GAIN_SUM_N6 and GAIN_SUM_N12 as the controller's top sets them."""
    text = Path(path).read_text()
    sums = {}
    for ratio in (6, 12):
        found = re.findall(rf"parameter\s+int\s+GAIN_SUM_N{ratio}\s*=\s*(\d+)\s*[,)]", text)
        if len(found) != 1:
            raise ModelError(f"{path} sets GAIN_SUM_N{ratio} {len(found)} times, not once")
        sums[ratio] = int(found[0])
    return sums


def worst_case(results):
    """Key and value of the largest result; a run that never settled (inf) wins."""
    if not results:
        raise ModelError("no results to pick the worst from")
    for key, value in results.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ModelError(f"result {key} is not a number: {value!r}")
    key = max(results, key=lambda k: results[k])
    return key, results[key]


def step_error_pct(model, transistor, span=None):
    """Difference of two phase-error sequences taken at the same reference edges,
    each about its own final value, as a share of the transistor run's excursion:
    100 rms(model - transistor) / rms(transistor). A loop gain off by 2 or a
    swapped sign gives far more than 20 %."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.ndim != 1 or transistor.ndim != 1 or model.size < 16 or transistor.size < 16:
        raise ModelError("step comparison needs two sequences of 16 edges or more")
    count = min(model.size, transistor.size) if span is None else span
    if count > min(model.size, transistor.size):
        raise ModelError("a sequence is shorter than the compared span")
    tail = max(4, count // 8)
    m = model[:count] - np.mean(model[count - tail:count])
    t = transistor[:count] - np.mean(transistor[count - tail:count])
    scale = math.sqrt(float(np.mean(t ** 2)))
    if not all(np.isfinite(model[:count])) or not all(np.isfinite(transistor[:count])) or scale == 0:
        raise ModelError("step comparison got non-finite values or a flat transistor run")
    return 100 * math.sqrt(float(np.mean((m - t) ** 2))) / scale


# Simulators ----------------------------------------------------------------

CTRL_FILES = ["spanlock_ctrl.sv", "ctrl_regs.sv", "ctrl_seq.sv", "edge_count.sv", "lock_detect.sv",
              "center_track.sv", "trim_tracker.sv"]
CTRL_OPTIONAL = ["ring_hold.sv"]


def core_sources():
    listed = [line.strip() for line in (MODEL / "files.f").read_text().splitlines() if line.strip()]
    return [MODEL / name for name in listed]


def controller_sources(folder):
    """The controller's RTL files in folder, or None when it holds no controller."""
    folder = Path(folder)
    if not (folder / "spanlock_ctrl.sv").is_file():
        return None
    missing = [name for name in CTRL_FILES if not (folder / name).is_file()]
    if missing:
        raise ModelError(f"controller in {folder} lacks {', '.join(missing)}")
    return [folder / name for name in CTRL_FILES] + [folder / name for name in CTRL_OPTIONAL
                                                     if (folder / name).is_file()]


class Simulator:
    """One build of a model testbench, run many times with plusargs."""

    def __init__(self, kind, builddir, top="core_tb", extra=None, bias=None):
        self.kind = kind
        # runs that start from presets have the bias running
        self.bias = bias or {"bias_settled": 1}
        self.top = top
        self.dir = Path(builddir).resolve() / f"{kind}_{top}"
        self.dir.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        files = core_sources() + list(extra or TRIM_RTL) + [MODEL / "tb" / f"{top}.sv"]
        if kind == "icarus":
            self.image = self.dir / f"{top}.vvp"
            command = ["iverilog", "-g2012", "-s", top, "-o", str(self.image)]
        elif kind == "verilator":
            self.image = self.dir / "obj" / top
            command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                       "--top-module", top, "--Mdir", str(self.dir / "obj"), "-o", top, "-CFLAGS", "-O1"]
        else:
            raise ModelError(f"unknown simulator {kind}")
        build = subprocess.run(command + [str(path) for path in files], capture_output=True, text=True)
        (self.dir / "build.log").write_text(build.stdout + build.stderr)
        if build.returncode != 0 or not self.image.exists():
            raise ModelError(f"{kind} build of {top} failed, see {self.dir / 'build.log'}")

    def run(self, name, params_path, bias=None, edges_needed=True, **args):
        """Run one case; returns the printed figures and the edge file's reference
        and divider edges (None for a run that needs no edges)."""
        self.runs += 1
        edges = self.dir / f"{name}.edges"
        plusargs = [f"+params={Path(params_path).resolve()}", f"+edges={edges}"]
        plusargs += [f"+{key}={value}" for key, value in {**(bias or self.bias), **args}.items()]
        if self.kind == "icarus":
            command = ["vvp", "-n", str(self.image)] + plusargs
        else:
            command = [str(self.image)] + plusargs
        proc = subprocess.run(command, capture_output=True, text=True, cwd=self.dir)
        log = self.dir / f"{name}.log"
        log.write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0 or not re.search(r"\$finish|Verilog \$finish", proc.stdout + proc.stderr):
            raise ModelError(f"{self.kind} run {name} failed, see {log}")
        figures = {}
        for line in proc.stdout.splitlines():
            found = re.match(r"^(\w+) = ([-+0-9.eE]+|inf|nan)$", line.strip())
            if found:
                figures[found.group(1)] = float(found.group(2))
        for key in ("ref_edges", "div_edges", "assert_failures"):
            if key not in figures:
                raise ModelError(f"{self.kind} run {name} printed no {key}, see {log}")
        if re.search(r"^(ERROR|%Error)", proc.stdout + proc.stderr, re.M):
            figures["assert_failures"] = max(1.0, figures["assert_failures"])
        if not edges_needed:
            return figures, None, None
        ref, div = read_edges(edges)
        return figures, ref, div


def run_args(preset, **extra):
    names = ("ratio", "band", "center", "code", "trim", "fine", "frac")
    missing = [name for name in names if name not in preset]
    if missing:
        raise ModelError(f"preset lacks {', '.join(missing)}")
    args = {key: int(preset[key]) for key in names}
    args.update(extra)
    return args


def errors_at_edges(ref, div, f_ref_mhz):
    return measure.phase_errors(ref, div, 1e-6 / f_ref_mhz)


# Cases ---------------------------------------------------------------------

class Bench:
    def __init__(self, params, params_path, simulator):
        self.params = params
        self.path = params_path
        self.sim = simulator
        self.failures = 0
        self.errors = []
        self.presets = {ratio: presets(params, ratio) for ratio in RATIOS}

    def run(self, name, preset, **extra):
        figures, ref, div = self.sim.run(name, self.path, **run_args(preset, **extra))
        self.failures += int(figures["assert_failures"])
        return figures, ref, div

    def sweep(self, ratio, rise_only):
        preset = self.presets[ratio]
        gains = []
        for fm in PM_FREQUENCIES:
            period_us = 1 / fm
            cycles = max(3, math.ceil(3.0 / period_us))
            stop = PM_SETTLE_US + cycles * period_us
            _, ref, div = self.run(f"pm_n{ratio}_{fm:g}_{int(rise_only)}", preset, pm_khz=fm * 1e3,
                                   pm_ps=PM_AMPLITUDE_PS, pm_rise_only=int(rise_only),
                                   stop_us=stop + 0.05, track=0)
            gains.append(pm_transfer(ref, div, fm * 1e6, PM_SETTLE_US * 1e-6, stop * 1e-6))
        return response_figures(np.array(PM_FREQUENCIES) * 1e6, gains)

    def bandwidth(self, ratio):
        """Reference modulated on both edges (what the output sees), on the rising
        edge alone (the main loop, L/(1+L)), and the small-signal L(s)."""
        whole = self.sweep(ratio, rise_only=False)
        main_loop = self.sweep(ratio, rise_only=True)
        dense = np.logspace(5, 7.3, 400)
        code = self.presets[ratio]["code"]
        linear = response_figures(dense, closed_loop(self.params, ratio, code, dense))
        linear_whole = response_figures(dense, closed_loop_whole(self.params, ratio, code, dense))
        return whole, main_loop, linear, linear_whole

    def ring_modulation(self, ratio, frequency_hz, fraction):
        """Divider edge shift per unit of ring frequency modulation, measured and
        computed, at one modulation frequency (R3-8)."""
        preset = self.presets[ratio]
        period_us = 1e6 / frequency_hz
        stop = RING_FM_SETTLE_US + 3 * period_us
        _, ref, div = self.run(f"ring_fm_n{ratio}", preset, ring_fm_khz=frequency_hz * 1e-3,
                               ring_fm_ppm=fraction * 1e6, stop_us=stop + 0.05, track=0)
        start, end = RING_FM_SETTLE_US * 1e-6, stop * 1e-6
        inside = (div >= start) & (div <= end)
        edges = div[inside]
        # the modulation is A sin(w t), whose phasor is A/j
        measured = sine_phasor(edges, np.arange(edges.size, dtype=float), frequency_hz) / (fraction / 1j)
        computed = ring_to_output(self.params, ratio, preset["code"], [frequency_hz])[0]
        return measured, computed

    def center_step(self, ratio):
        """Largest phase excursion after a one-LSB centering step, against the
        mean before it (R3-12)."""
        preset = self.presets[ratio]
        figures, ref, div = self.run(f"center_step_n{ratio}", preset, stop_us=8.0, center_step_at_us=4.0, track=0)
        if "center_step_ns" not in figures:
            raise ModelError("the centering step run printed no center_step_ns")
        times, errors = errors_at_edges(ref, div, self.params["f_ref_mhz"])
        step = figures["center_step_ns"] * 1e-9
        before = (times > step - 1e-6) & (times < step)
        after = times >= step
        if np.count_nonzero(before) < 8 or np.count_nonzero(after) < 8:
            raise ModelError("too few edges around the centering step")
        return float(np.max(np.abs(errors[after] - np.mean(errors[before]))))

    def lead_error(self, times, errors):
        """Phase error as lead sees it, the divider edge against ref_p."""
        return errors - self.params["ref_p_delay_ns"] * 1e-9

    def gain_counts(self, ratio, code):
        """Gain trim counts after a divider step up and back down, mean of both.
        The controller trims only once its integrator tracker has removed the
        static error (DR-4), so the ring is first offset until the error before
        the step is under STEP_NULL_PS, by secant steps on the ring offset."""
        preset = dict(self.presets[ratio], code=code)

        def step_run(offset_ppm):
            figures, ref, div = self.run(f"pstep_n{ratio}_c{code}", preset, stop_us=4.5, pstep_at_us=2.5,
                                         pstep_back_us=3.5, ring_offset_ppm=offset_ppm)
            for key in ("pstep_up_ns", "pstep_down_ns"):
                if key not in figures:
                    raise ModelError(f"the step run printed no {key}")
            times, errors = errors_at_edges(ref, div, self.params["f_ref_mhz"])
            lead_errors = self.lead_error(times, errors)
            before = (times > 2.1e-6) & (times < figures["pstep_up_ns"] * 1e-9)
            if np.count_nonzero(before) < 8:
                raise ModelError("the step run has too few edges before its step")
            return figures, times, lead_errors, float(np.mean(lead_errors[before]))

        offsets = [0.0, STEP_NULL_TRY_PPM]
        runs = [step_run(offset) for offset in offsets]
        for _ in range(STEP_NULL_RUNS):
            if abs(runs[-1][3]) <= STEP_NULL_PS * 1e-12:
                break
            slope = (runs[-1][3] - runs[-2][3]) / (offsets[-1] - offsets[-2])
            if slope == 0:
                raise ModelError("the ring offset does not move the static error")
            offsets.append(offsets[-1] - runs[-1][3] / slope)
            runs.append(step_run(offsets[-1]))
        figures, times, lead_errors, static = runs[-1]
        if abs(static) > STEP_NULL_PS * 1e-12:
            raise ModelError(f"static error {static * 1e12:.1f} ps left before the gain step at N = {ratio}, "
                             f"code {code}")
        up = trim_count(times, lead_errors, figures["pstep_up_ns"] * 1e-9, +1)
        down = trim_count(times, lead_errors, figures["pstep_down_ns"] * 1e-9, -1)
        return (up + down) / 2

    def r46_case(self, code, kt_scale, restart_pct, start_ns, ratio=12):
        """Wake from standby with the main ring restart_pct off and its first
        divider edge start_ns off: relock time and largest PFD2 pulse."""
        preset = dict(self.presets[ratio], code=code)
        stop = 7.0
        delay = main_delay_ns(self.params, preset, start_ns, first_periods=1, early=True)
        name = f"r46_c{code}_k{kt_scale:g}_{restart_pct:+g}_{start_ns:+g}"
        figures, ref, div = self.run(name, preset, stop_us=stop, standby_at_us=2.5, standby_ns=200,
                                     wake_offset_ppm=restart_pct * 1e4, wake_delay_ns=delay,
                                     kt_scale=kt_scale, center_fast=1)
        times, errors = errors_at_edges(ref, div, self.params["f_ref_mhz"])
        wake = restart_time(figures, 2)
        if stop * 1e-6 - wake < 4e-6:
            raise ModelError(f"run {name} woke at {wake * 1e6:.2f} us, too late for a 4 us settling window")
        settle, _, _ = settle_figures(times, errors, wake, stop * 1e-6)
        return settle, figures["pfd2_peak_ns"]

    def settle(self, name, preset, stop_us=6.0, **extra):
        figures, ref, div = self.run(name, preset, stop_us=stop_us, **extra)
        times, errors = errors_at_edges(ref, div, self.params["f_ref_mhz"])
        start = restart_time(figures, 1)
        settle, mean, swing = settle_figures(times, errors, start, stop_us * 1e-6)
        return settle, mean, swing, times, errors

    def relock(self, offset_ppm, gear_us=1.0, ratio=12):
        """Standby and wake with kept codes, the main ring restarting offset_ppm off."""
        preset = self.presets[ratio]
        stop = 9.0
        figures, ref, div = self.run(f"relock_{offset_ppm:+.0f}_{gear_us:g}", preset, stop_us=stop,
                                     standby_at_us=3.0, standby_ns=2000, wake_offset_ppm=offset_ppm,
                                     gear_us=gear_us, center_fast=1)
        times, errors = errors_at_edges(ref, div, self.params["f_ref_mhz"])
        wake = restart_time(figures, 2)
        settle, _, _ = settle_figures(times, errors, wake, stop * 1e-6)
        return settle

    def hop(self, source, target):
        preset = self.presets[source]
        goal = self.presets[target]
        stop = 9.0
        figures, ref, div = self.run(f"hop_{source}_{target}", preset, stop_us=stop, hop_at_us=3.0,
                                     hop_ratio=target, hop_band=goal["band"], hop_center=goal["center"],
                                     hop_code=goal["code"], center_fast=1)
        times, errors = errors_at_edges(ref, div, self.params["f_ref_mhz"])
        settle, _, _ = settle_figures(times, errors, restart_time(figures, 2), stop * 1e-6)
        return settle


def restart_time(figures, number):
    key = f"restart_{number}_ns"
    if key not in figures:
        raise ModelError(f"the run printed no {key}")
    return figures[key] * 1e-9


def phase_step(params_path, preset, start_error_ns=2.0, first_periods=2, main_release_periods=0.5,
               stop_us=4.0, simulator="icarus", builddir=None, report=None, fstep_ppm=0.0, fstep_at_us=0.0,
               main_offset_ppm=0.0):
    """Model run from the transistor run's presets and start. The ring starts on
    a reference rising edge, the main PFD is released main_release_periods later
    and the first divider edge comes start_error_ns after the reference edge
    first_periods after the start. preset holds ratio, band, center, code, trim,
    fine and frac (in 2^-18 fine steps), as the loop bench uses them. Returns the
    reference edge times and the phase error at each (seconds), from the start.
    A dict given as report receives the main ring's hold-back that was used.
    fstep_ppm and fstep_at_us add a reference frequency step to the same run,
    fstep_at_us counted from time zero of the run (the start is reported)."""
    params = block_params.read(params_path)
    sim = Simulator(simulator, builddir or ROOT / "build" / "model_step")
    delay = main_delay_ns(params, preset, start_error_ns, first_periods)
    period_ns = 1e3 / params["f_ref_mhz"]

    # The pulse generator steers from the main PFD's leading edge, so the main
    # ring can move before the first divider edge. The hold-back is corrected
    # from the first error until that edge lands within 1 ps.
    for attempt in range(4):
        figures, ref, div = sim.run("phase_step", params_path,
                                    **run_args(preset, main_delay_ns=delay, stop_us=stop_us,
                                               main_release_ns=main_release_periods * period_ns,
                                               gear_us=0, fast_us=0, fstep_ppm=fstep_ppm,
                                               fstep_at_us=fstep_at_us, main_offset_ppm=main_offset_ppm))
        times, errors = errors_at_edges(ref, div, params["f_ref_mhz"])
        start = restart_time(figures, 1)
        after = times >= start
        if not np.any(after):
            raise ModelError("the phase step run has no edges after its start")
        miss_ns = start_error_ns - errors[after][0] * 1e9
        if abs(miss_ns) < 1e-3:
            break
        delay += miss_ns
    if report is not None:
        report["main_delay_ns"] = delay
        report["start_s"] = start
    return times[after] - start, errors[after]


def phase_step_agreement(params_path, preset, times, errors, start, main_release_periods=1.5,
                         first_periods=2, builddir=None):
    """Agreement of the model with a transistor lock run given as its phase error
    at each reference edge (times, errors in seconds, against ref_p as the loop
    bench measures them) and its ring start time. The model starts from the same
    presets and the same first error at its main PFD, and both sequences are
    compared edge by edge from that first error on."""
    times = np.asarray(times, dtype=float) - start
    errors = np.asarray(errors, dtype=float)
    keep = times >= 0
    times, errors = times[keep], errors[keep]
    if times.size < 16:
        raise ModelError("the transistor run has too few edges after its start")
    params = block_params.read(params_path)
    period = 1e-6 / params["f_ref_mhz"]
    buffer = params["ref_p_delay_ns"] * 1e-9
    if abs(times[0] - first_periods * period) > period / 4:
        raise ModelError(f"the transistor run's first error is at {times[0] * 1e9:.2f} ns, "
                         f"not {first_periods} periods after its start")
    stop_us = (times[-1] + period) * 1e6
    model_times, model_errors = phase_step(params_path, preset, (errors[0] + buffer) * 1e9, first_periods,
                                           main_release_periods, stop_us, builddir=builddir)
    model_errors = model_errors - buffer
    count = min(times.size, model_times.size)
    if np.max(np.abs(model_times[:count] - times[:count])) > period / 4:
        raise ModelError("the model's and the transistor run's reference edges do not line up")
    return step_error_pct(model_errors[:count], errors[:count]), model_times[:count], model_errors[:count]


def frequency_step(params_path, preset, step_ppm, at_us, stop_us, simulator="icarus", builddir=None):
    """Model run locked from its own start, then through a reference frequency step
    of step_ppm at at_us. Returns the reference edge times from the step and the
    phase error at each (seconds)."""
    params = block_params.read(params_path)
    sim = Simulator(simulator, builddir or ROOT / "build" / "model_step")
    figures, ref, div = sim.run("frequency_step", params_path,
                                **run_args(preset, fstep_ppm=step_ppm, fstep_at_us=at_us, stop_us=stop_us))
    times, errors = errors_at_edges(ref, div, params["f_ref_mhz"])
    start = at_us * 1e-6
    return times[times >= start] - start, errors[times >= start]


def start_cases(sim, params_path, tables):
    """The start-up's integrator trim search from enable, once for each measured
    bias start-up and once with the bias settled. Returns the figures and the
    coarse code of each."""
    figures, codes = {}, {}
    runs = {start: {"bias_start": Path(path).resolve()} for start, path in tables.items()}
    runs["settled"] = {"bias_settled": 1}
    for start, bias in runs.items():
        found, _, _ = sim.run(f"start_{start}", params_path, bias=bias, edges_needed=False, trim_only=1)
        for key in ("itrim_failed", "itrim_coarse", "trim_done_ns", "enable_ns"):
            if key not in found:
                raise ModelError(f"start-up run from {start} printed no {key}")
        codes[start] = int(found["itrim_coarse"])
        figures[f"start_{start}_coarse"] = codes[start]
        figures[f"start_{start}_itrim_failed"] = int(found["itrim_failed"])
        figures[f"start_{start}_trim_us"] = (found["trim_done_ns"] - found["enable_ns"]) * 1e-3
    figures.update(start_figures(figures, tables))
    return figures, codes


def start_figures(figures, starts):
    """Worst coarse code distance from the settled search, and any failed flag,
    over the given starts (the settled search's own flag counts too)."""
    misses = {start: abs(figures[f"start_{start}_coarse"] - figures["start_settled_coarse"]) for start in starts}
    if not misses:
        raise ModelError("no start-up to judge")
    failed = max(figures[f"start_{start}_itrim_failed"] for start in [*starts, "settled"])
    return {"start_coarse_miss": worst_case(misses)[1], "start_itrim_failed": failed}


def controller_cases(params, params_path, ctrl_files, builddir, tables, offset_ppm=20000, hold_us=7.0):
    """Start-up, calibration, wake fast and slow and every ordered hop, all by the
    controller in one Verilator run from the drained bias, then the start-up's
    trim search alone from every bias start. Returns the codes it stored and the
    settling time of each restart until the next step."""
    sim = Simulator("verilator", builddir, top="ctrl_core_tb", extra=ctrl_files,
                    bias={"bias_start": Path(tables["drained"]).resolve()})
    figures, ref, div = sim.run("controller", params_path, offset_ppm=offset_ppm, hold_us=hold_us)
    start, _ = start_cases(sim, params_path, tables)
    figures.update(start)
    times, errors = errors_at_edges(ref, div, params["f_ref_mhz"])
    settles = {}
    for key, end in figures.items():
        if not key.endswith("_end_ns"):
            continue
        name = key[:-len("_end_ns")]
        if name + "_ns" not in figures:
            continue
        settle, _, _ = settle_figures(times, errors, figures[name + "_ns"] * 1e-9, end * 1e-9)
        settles[name] = settle
    hops = {key: value for key, value in settles.items() if key.startswith("hop_")}
    calibrated = figures.get("locked_after_calibration") == 1 and int(figures.get("status", 0)) & 0b11100 == 0
    if calibrated:
        for name in ("wake_fast", "wake_slow"):
            if name + "_ns" not in figures:
                raise ModelError(f"controller run has no {name} restart")
        if len(hops) != 42 or any(key + "_ns" not in figures for key in hops):
            raise ModelError(f"controller run made {len(hops)} hops, not 42")
    codes = {}
    for ratio in RATIOS:
        for field in ("band", "center", "gain"):
            key = f"{field}_n{ratio}"
            if key not in figures:
                raise ModelError(f"controller run printed no {key}")
            codes[key] = int(figures[key])
    if "final_hold_ns" in figures and "final_hold_end_ns" in figures:
        end = figures["final_hold_end_ns"] * 1e-9
        last = (times > end - WANDER_SPAN) & (times <= end)
        figures["wander_pp_s"] = float(np.ptp(errors[last])) if np.count_nonzero(last) > 8 else math.inf
    return figures, codes, settles, hops, calibrated


# Bench ---------------------------------------------------------------------

def cpu_seconds():
    own = os.times()
    return own.user + own.system + own.children_user + own.children_system


def run_bench(params, params_path, builddir, log, ctrl_files=None, tables=None):
    figures = {}
    sim = Simulator("icarus", builddir)
    bench = Bench(params, params_path, sim)
    spent = [cpu_seconds()]

    def part(name):
        now = cpu_seconds()
        figures[f"cpu_{name}_s"] = now - spent[0]
        spent[0] = now

    # Start-up, calibration, wake and hops by the controller when it is there;
    # its gain codes are then the ones the bandwidth runs use.
    figures["sequence_controller"] = int(ctrl_files is not None)
    if ctrl_files:
        if not tables:
            raise ModelError("the controller's start-up needs the bias start-up tables")
        ctrl, codes, settles, hops, calibrated = controller_cases(params, params_path, ctrl_files, builddir, tables)
        figures.update({key: value for key, value in ctrl.items() if key.startswith("start_")})
        figures["ctrl_status"] = ctrl.get("status", math.nan)
        figures["ctrl_locked_after_calibration"] = ctrl.get("locked_after_calibration", math.nan)
        figures["ctrl_calibrated_us"] = (ctrl.get("calibrated_ns", math.nan) - ctrl.get("enable_ns", math.nan)) * 1e-3
        figures["ctrl_itrim_coarse"] = ctrl.get("itrim_coarse", math.nan)
        for ratio in RATIOS:
            figures[f"ctrl_band_n{ratio}"] = codes[f"band_n{ratio}"]
            figures[f"ctrl_center_n{ratio}"] = codes[f"center_n{ratio}"]
            figures[f"ctrl_gain_n{ratio}"] = codes[f"gain_n{ratio}"]
        bench.failures += int(ctrl["assert_failures"])
        if calibrated:
            for ratio in RATIOS:
                bench.presets[ratio]["code"] = codes[f"gain_n{ratio}"]
            figures["relock_fast_us"] = settles["wake_fast"] * 1e6
            figures["relock_slow_us"] = settles["wake_slow"] * 1e6
            figures["relock_us"] = worst_case({"fast": settles["wake_fast"],
                                               "slow": settles["wake_slow"]})[1] * 1e6
            pair, settle = worst_case(hops)
            figures["hop_us"] = settle * 1e6
            figures["hop_worst_from"], figures["hop_worst_to"] = (int(x) for x in pair.split("_")[1:])
            figures["ctrl_wander_pp_ps"] = ctrl["wander_pp_s"] * 1e12
            drift = {name: settles[name] for name in ("wake_ring_up", "wake_ring_back") if name in settles}
            if len(drift) != 2:
                raise ModelError("controller run lacks the wakes after a ring drift")
            figures["relock_ring_drift_us"] = worst_case(drift)[1] * 1e6
        else:
            # no codes kept, so there is nothing to wake to or hop between
            log(f"# controller did not calibrate (status {figures['ctrl_status']}): relock and hops never settle")
            for key in ("relock_fast_us", "relock_slow_us", "relock_us", "relock_ring_drift_us", "hop_us"):
                figures[key] = math.inf
        log(f"# controller run done, calibration {'passed' if calibrated else 'failed'}")
        part("controller")

    for ratio in (6, 12):
        preset = bench.presets[ratio]
        whole, main_loop, linear, linear_whole = bench.bandwidth(ratio)
        figures[f"gain_code_n{ratio}"] = preset["code"]
        figures[f"bandwidth_n{ratio}_mhz"] = whole["bandwidth_hz"] / 1e6
        figures[f"peaking_n{ratio}_db"] = whole["peaking_db"]
        figures[f"main_loop_bandwidth_n{ratio}_mhz"] = main_loop["bandwidth_hz"] / 1e6
        figures[f"main_loop_peaking_n{ratio}_db"] = main_loop["peaking_db"]
        figures[f"lsig_bandwidth_n{ratio}_mhz"] = linear["bandwidth_hz"] / 1e6
        figures[f"lsig_peaking_n{ratio}_db"] = linear["peaking_db"]
        figures[f"lsig_whole_bandwidth_n{ratio}_mhz"] = linear_whole["bandwidth_hz"] / 1e6
        figures[f"lsig_whole_peaking_n{ratio}_db"] = linear_whole["peaking_db"]
        crossover = crossover_hz(params, ratio, preset["code"])
        figures[f"crossover_n{ratio}_mhz"] = crossover / 1e6 if crossover else math.nan
        log(f"# bandwidth at N = {ratio} done")

    part("bandwidth")

    # ring frequency modulated by 1e-4 at 50 kHz against the computed transfer (R3-8)
    measured, computed = bench.ring_modulation(12, 50e3, 1e-4)
    figures["ring_fm_shift_ps"] = abs(measured) * 1e-4 * 1e12
    figures["ring_fm_computed_ps"] = abs(computed) * 1e-4 * 1e12
    figures["ring_fm_error_pct"] = abs(measured - computed) / abs(computed) * 100

    # Gain trim counts of every code after a divider step (R4-5), and the count
    # at the crossover target for the controller. A count that does not fall
    # with the code fails the bench once every figure is printed. A controller
    # target outside the counts or more than a code away from the model's is a
    # finding of the design, printed as figures and on stderr.
    findings = []
    sums = controller_gain_sums(Path(ctrl_files[0]).parent / "spanlock_ctrl.sv") if ctrl_files else None
    for ratio in (6, 12):
        counts = []
        for code in COUNT_CODES:
            try:
                counts.append(bench.gain_counts(ratio, code))
            except ModelError as error:
                log(f"# gain step at N = {ratio}, code {code}: {error}")
                counts.append(math.nan)
            figures[f"count_n{ratio}_c{code}"] = counts[-1]
        crossovers = [crossover_hz(params, ratio, code) or math.nan for code in COUNT_CODES]
        figures[f"gain_target_n{ratio}_code"] = gain_code(params, ratio)
        figures[f"gain_target_n{ratio}_cycles"] = math.nan
        try:
            check_counts(counts)
        except ModelError as error:
            bench.errors.append(f"N = {ratio}: {error}")
        else:
            # a loop whose codes all miss the crossover is a finding of the design
            try:
                figures[f"gain_target_n{ratio}_cycles"] = target_count(crossovers, counts)
            except ModelError as error:
                findings.append(f"N = {ratio}: {error}")
        if sums and math.isfinite(figures[f"gain_target_n{ratio}_cycles"]):
            target = sums[ratio] / 8
            figures[f"gain_ctrl_target_n{ratio}_cycles"] = target
            try:
                model_code = code_at_count(counts, figures[f"gain_target_n{ratio}_cycles"])
                ctrl_code, clamped = controller_code(counts, target)
            except ModelError as error:
                bench.errors.append(f"N = {ratio}: controller gain target: {error}")
                model_code, ctrl_code, clamped = math.nan, math.nan, False
            figures[f"gain_target_outside_n{ratio}"] = int(clamped)
            figures[f"gain_target_gap_n{ratio}_codes"] = ctrl_code - model_code
            if clamped:
                findings.append(f"N = {ratio}: the controller's gain target of {target:g} counts lies outside "
                                f"the model's {counts[-1]:g} to {counts[0]:g}, so its trim clamps at code "
                                f"{ctrl_code:g}")
            if abs(ctrl_code - model_code) > 1:
                findings.append(f"N = {ratio}: the controller's gain trim lands {ctrl_code - model_code:+.2f} "
                                "codes from the model's")
        if ctrl_files:
            figures[f"gain_count_n{ratio}_ctrl_code_cycles"] = counts[bench.presets[ratio]["code"]]
    log("# gain trim counts done")
    part("gain_counts")

    # R4-6 grid with the anti-windup acting
    relocks, excursions = {}, {}
    for code in R46_CODES:
        for kt_scale in R46_KT_SCALE:
            for restart_pct in R46_RESTART_PCT:
                for start_ns in R46_START_NS:
                    key = (code, kt_scale, restart_pct, start_ns)
                    relocks[key], excursions[key] = bench.r46_case(*key)
    failing = [key for key in relocks
               if not relocks[key] <= R46_RELOCK_US * 1e-6 or not abs(excursions[key]) <= R46_PFD2_NS]
    for key in failing:
        log(f"# R4-6 case code {key[0]}, K_t x{key[1]:g}, restart {key[2]:+g} %, start {key[3]:+g} ns: "
            f"relock {relocks[key] * 1e6:.2f} us, PFD2 {excursions[key]:+.2f} ns")
    figures["r46_cases"] = len(relocks)
    figures["r46_failures"] = len(failing)
    figures["r46_worst_relock_us"] = worst_case(relocks)[1] * 1e6
    figures["r46_worst_pfd2_ns"] = worst_case({key: abs(value) for key, value in excursions.items()})[1]
    # A failing case is a listed miss (signoff/pending), printed with the grid's figures.
    if failing:
        log(f"# R4-6: {len(failing)} of {len(relocks)} cases miss")
    log("# R4-6 grid done")
    part("r46")

    # relock from standby with the band started fast and slow (R2-6), own sequence
    tb_relock = {"fast": bench.relock(+20000), "slow": bench.relock(-20000)}
    figures["tb_relock_us"] = worst_case(tb_relock)[1] * 1e6
    nogear = {"fast": bench.relock(+20000, gear_us=0), "slow": bench.relock(-20000, gear_us=0)}
    figures["relock_nogear_us"] = worst_case(nogear)[1] * 1e6
    if not ctrl_files:
        figures["relock_fast_us"] = tb_relock["fast"] * 1e6
        figures["relock_slow_us"] = tb_relock["slow"] * 1e6
        figures["relock_us"] = figures["tb_relock_us"]
        hops = {(source, target): bench.hop(source, target)
                for source in RATIOS for target in RATIOS if source != target}
        pair, settle = worst_case(hops)
        figures["hop_us"] = settle * 1e6
        figures["hop_worst_from"], figures["hop_worst_to"] = pair
    log("# relock and hops done")
    part("relock_hop")

    # DR-2: line at 0.9 T and 1.1 T, locked across PFD2 offsets. The anti-windup
    # is off here, because it holds the ring once PFD2 passes wide2's 5 ns and
    # the loop could not be held at 7 ns at all.
    preset = bench.presets[12]
    gain = kt_mhz_per_ns(params, 12 * params["f_ref_mhz"]) / (12 * params["f_ref_mhz"])
    dr2 = {}
    for scale in (0.9, 1.1):
        for offset_ns in (-7.0, 0.0, 7.0):
            settle, _, swing, _, _ = bench.settle(f"dr2_{scale:g}_{offset_ns:+g}", preset, stop_us=6.0,
                                                  line_scale=scale, main_offset_ppm=-gain * offset_ns * 1e6,
                                                  hold=0)
            dr2[(scale, offset_ns)] = swing if math.isfinite(settle) else math.inf
    figures["dr2_swing_ps"] = worst_case(dr2)[1] * 1e12

    # DR-5: dither fraction sweep with the ring exactly at f_ref at that fraction
    dr5 = {}
    for fraction in (0.002, 0.01, 0.03, 0.1):
        offset = (params["ring_frac"] - fraction) * params["ring_fine_step_ppm"]
        run = dict(preset, frac=int(round(fraction * 2 ** FRAC_BITS)))
        _, mean, swing, times, errors = bench.settle(f"dr5_{fraction:g}", run, stop_us=8.0, fast_us=0,
                                                     ring_offset_ppm=offset)
        last = times > 6e-6
        dr5[fraction] = float(np.max(np.abs(errors[last] - np.mean(errors[last]))))
        figures[f"dr5_mean_{fraction:g}_ps"] = mean * 1e12
    figures["dr5_worst_ps"] = worst_case(dr5)[1] * 1e12

    # one centering LSB, the step a whole-LSB tracker would take (R3-12)
    figures["center_lsb_step_ps"] = bench.center_step(12) * 1e12

    # noiseless wander of a long locked run, integrator trim dither only
    _, _, _, times, errors = bench.settle("wander", preset, stop_us=12.0)
    last = times > 6e-6
    figures["wander_pp_ps"] = float(np.ptp(errors[last])) * 1e12

    part("other_cases")
    figures["model_runs"] = sim.runs
    figures["assert_failures"] = bench.failures
    figures["bench_errors"] = len(bench.errors)
    figures["findings"] = len(findings)
    for error in bench.errors:
        log(f"model: {error}")
    for finding in findings:
        log(f"model: finding: {finding}")
    return figures, bench


def bias_start_tables(rundir, source=None, corner=None):
    """Bias start-up tables in rundir: measured at the corner, or the ones
    saved beside a reused parameter file. Returns their paths by start."""
    paths = {}
    if source:
        rows = {start: block_params.read_start(Path(source).parent / f"bias_start_{start}.txt")
                for start in block_params.STARTS}
    else:
        rows = block_params.start_tables(rundir / "blocks" / "bias_start", *block_params.corner_inputs(corner))
    for start in block_params.STARTS:
        paths[start] = rundir / f"bias_start_{start}.txt"
        block_params.write_start(rows[start], paths[start])
    return paths


def agreement(params, params_path, preset, builddir):
    """The same lock case under Icarus and Verilator: edge counts and settling times."""
    result = {}
    delay = main_delay_ns(params, preset, 2.0, first_periods=2)
    for kind in ("icarus", "verilator"):
        sim = Simulator(kind, builddir)
        figures, ref, div = sim.run("agree", params_path, **run_args(preset, main_delay_ns=delay, stop_us=4.0))
        times, errors = errors_at_edges(ref, div, params["f_ref_mhz"])
        settle, _, _ = settle_figures(times, errors, restart_time(figures, 1), 4e-6)
        result[kind] = (int(figures["div_edges"]), settle)
    (n_i, s_i), (n_v, s_v) = result["icarus"], result["verilator"]
    return {"agree_div_edges_icarus": n_i, "agree_div_edges_verilator": n_v,
            "agree_settle_icarus_us": s_i * 1e6, "agree_settle_verilator_us": s_v * 1e6,
            "agree_ok": int(n_i == n_v and (s_i == s_v or abs(s_i - s_v) <= 20e-9))}


def jitter_presets(params, preset):
    """The loop figures that scripts/jitter.py reads, for the N = 12 preset."""
    f_out = preset["ratio"] * params["f_ref_mhz"]
    return dict(params, k_t_mhz_per_ns=kt_mhz_per_ns(params, f_out), code=preset["code"],
                k_s=block_params.k_s_table(params)[preset["code"]], ratio=preset["ratio"], preset_trim=preset["trim"], preset_fine=preset["fine"],
                preset_band=preset["band"], f_ref_hz=params["f_ref_mhz"] * 1e6)


def jitter_figures(params, preset, rundir, prepared, log):
    """Jitter estimate of scripts/jitter.py at this corner, when the project has it."""
    if not (ROOT / "scripts" / "jitter.py").is_file():
        return {}
    import jitter
    return jitter.estimate(jitter_presets(params, preset), rundir, prepared, log=log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=["tt", "slow", "fast"], help="block runs by hand at this corner")
    parser.add_argument("--from", dest="source", help="reuse a saved parameter file (.txt or .json)")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--no-agreement", action="store_true", help="skip the Icarus and Verilator comparison")
    parser.add_argument("--ctrl-rtl", help="folder of the controller RTL (default rtl/ when it holds one)")
    parser.add_argument("--no-ctrl", action="store_true", help="own sequences only, without the controller")
    parser.add_argument("--no-jitter", action="store_true", help="skip the jitter estimate at tt")
    parser.add_argument("--start-only", action="store_true", help="the start-up's trim search alone")
    args = parser.parse_args(argv)

    rundir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/hand/model").resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    log = lambda line: print(line, file=sys.stderr)  # noqa: E731
    before = cpu_seconds()
    try:
        if args.source:
            params = block_params.read(args.source)
        else:
            params = block_params.measure(rundir / "blocks", args.corner, log=log)
        params_path = rundir / "params.txt"
        block_params.write(params, params_path, rundir / "params.json")
        tables = bias_start_tables(rundir, args.source, args.corner)
        figures = {"params_cpu_s": cpu_seconds() - before}
        ctrl_files = None if args.no_ctrl else controller_sources(args.ctrl_rtl or ROOT / "rtl")
        if args.ctrl_rtl and ctrl_files is None:
            raise ModelError(f"no spanlock_ctrl.sv in {args.ctrl_rtl}")
        if args.start_only:
            if ctrl_files is None:
                raise ModelError("--start-only needs the controller")
            sim = Simulator("verilator", rundir / "sim", top="ctrl_core_tb", extra=ctrl_files)
            start, _ = start_cases(sim, params_path, tables)
            for key, value in start.items():
                print(f"{key} = {value:.6g}")
            return 0
        bench_figures, bench = run_bench(params, params_path, rundir / "sim", log, ctrl_files, tables)
        figures.update(bench_figures)
        if not args.no_agreement:
            mark = cpu_seconds()
            figures.update(agreement(params, params_path, bench.presets[12], rundir / "sim"))
            figures["cpu_agreement_s"] = cpu_seconds() - mark
        # the jitter row is the typical corner's only
        corner = args.corner or os.environ.get("SIGNOFF_CORNER")
        if corner == "tt" and not args.no_jitter:
            mark = cpu_seconds()
            figures.update(jitter_figures(params, bench.presets[12], rundir / "jitter",
                                          block_params.corner_inputs(args.corner), log))
            figures["cpu_jitter_s"] = cpu_seconds() - mark
    except (ModelError, block_params.ParamsError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds() - before
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    # A model assertion that fires is a finding of the design, listed in
    # signoff/pending with its case; the rows are still judged on their figures.
    if figures["assert_failures"]:
        print(f"model: {figures['assert_failures']:g} model assertions fired, see the case logs", file=sys.stderr)
    if figures["bench_errors"] or figures.get("agree_ok", 1) != 1:
        print("model: a check of the bench failed, or the two simulators disagree", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
