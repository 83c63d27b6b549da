"""Loop bench at N = 12: block runs for the presets, the settling run with the main ring,
divider and output buffer fitted at the corner, then ten reference cycles on transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
import numpy as np  # noqa: E402
import params as block_params  # noqa: E402
import osc  # noqa: E402
import sim  # noqa: E402
import trim_fit  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
RATIO = 12
DECK = sim.ROOT / "benches" / "loop.sp"
VCDL = sim.ROOT / "benches" / "vcdl.sp"
FILTER = sim.ROOT / "benches" / "filter.sp"
FRAC_BITS = 18
MID = 0.012
KT_SWING = 0.05
# the osc deck's tref, which turns a PFD2 offset into a V-to-I input
OSC_TREF = 20e-9
STANDIN = sim.ROOT / "benches" / "standin"

# loop timing: the integrating ring starts on a reference rising edge, its
# delayed edge meets the reference falling edge 1.5 periods later
T_RUN = 400e-9
T_EN = 10e-9
RUN_TIME = 4e-6
SETTLED = 1e-6
PHASE_STEP = 2e-9
FIRST_PULSE_MAX = 3e-9

# two-run split: the settling run has a behavioural main ring, divider and
# output buffer fitted at the corner, then a reference frequency step; the
# transistor run starts in lock and lasts ten reference cycles
SETTLE_STANDINS = ("main_ring", "divider", "out_buffer")
STEP_PPM = 1000
STEP_TIME = 2e-6
T_RUN_TRANSISTOR = 100e-9
TRANSISTOR_CYCLES = 10
TRANSISTOR_OFFSET = 1e-9

# crossover after gain trim, the controller's 1 MHz gain count
CROSSOVER = 1.0e6

BLOCKS = ["bias", "ref_buffer", "pfd", "pulse_gen", "int_ring", "vcdl", "ripple_filter",
          "v2i", "main_ring", "out_buffer", "divider"]


class PresetError(RuntimeError):
    pass


def osc_frequency(rundir, prepared, band, vinp, vinn, fest):
    """Main ring frequency at one band and one pair of v2i inputs (osc deck)."""
    sim.prepare(rundir, *prepared)
    params = dict(band=band, vinp=vinp, vinn=vinn, fest=f"{fest:.4g}")
    deck = sim.write_deck(rundir, osc.DECK.name, osc.DECK.read_text(), params)
    values = sim.run(rundir, deck)
    if "f_mhz" not in values:
        raise PresetError(f"no oscillation at band {band}, see {rundir}")
    return values["f_mhz"] * 1e6


def nearest_band(measure_mid, target, first):
    """Band whose mid-range frequency is nearest target in ratio. Frequencies fall
    with the band code. Walks from first until the target is bracketed."""
    seen = {}

    def mid(band):
        if band not in seen:
            seen[band] = measure_mid(band)
        return seen[band]

    band = min(max(first, 0), osc.BANDS - 1)
    while True:
        f = mid(band)
        if f > target and band < osc.BANDS - 1:
            if mid(band + 1) <= target:
                lower, upper = band + 1, band
                break
            band += 1
        elif f < target and band > 0:
            if mid(band - 1) >= target:
                lower, upper = band, band - 1
                break
            band -= 1
        else:
            return band, seen
    best = min((lower, upper), key=lambda b: abs(math.log(mid(b) / target)))
    return best, seen


def gain_code(k_t, r_d, crossover=CROSSOVER, ratio=RATIO):
    """Pulse-width code that puts the loop crossover at crossover: the proportional
    path gives |L| = K_t k_s r_D / (N f_ref w) there, and k_s = (code+1)/8.
    The code is not clamped, so a loop that needs more than 0 to 7 shows it."""
    if k_t <= 0 or r_d <= 0:
        raise PresetError(f"no loop gain from K_t {k_t} and r_D {r_d}")
    k_s = ratio * F_REF * 2 * math.pi * crossover / (k_t * r_d)
    return round(8 * k_s - 1)


def line_share(line):
    """Proportional share r_D of the line bench: the mean of both signs where it
    prints them, else its single figure."""
    signs = [key for key in ("r_d_up", "r_d_dn") if key in line]
    if len(signs) == 1:
        raise PresetError(f"vcdl bench printed {signs[0]} without its other sign")
    if signs:
        return (line["r_d_up"] + line["r_d_dn"]) / 2
    if "r_d" not in line:
        raise PresetError("vcdl bench printed no r_d")
    return line["r_d"]


def corner_presets(rundir, header, cells, log, band_offset=0, jobs=2, blocks=None):
    """Block runs at the corner: integrator trim fit, line delay and share, band
    nearest N f_ref at mid-range, oscillator gain there, and the gain code. The
    trim fit, line and filter come from blocks when the model's block runs made
    them already."""
    prepared = (header, cells)
    blocks = blocks or {}

    def trim_and_line():
        fit = blocks.get("trim_fit") or trim_fit.fit(trim_fit.Runner(rundir / "trim_fit", header, cells),
                                                     F_REF, log=log)
        line = blocks.get("vcdl")
        if line is None:
            linedir = sim.prepare(rundir / "vcdl", header, cells)
            deck = sim.write_deck(linedir, VCDL.name, VCDL.read_text(),
                                  dict(trim=fit["trim"], fine=fit["fine"]))
            line = sim.run(linedir, deck)
        if "d_over_t" not in line:
            raise PresetError("vcdl bench printed no d_over_t")
        line = dict(line, r_d=line_share(line))
        return fit, line

    def band_and_gain():
        target = RATIO * F_REF
        band, mids = nearest_band(
            lambda b: osc_frequency(rundir / f"osc_band{b:02d}", prepared, b, MID, MID, target),
            target, first=4)
        high = osc_frequency(rundir / "osc_kt_high", prepared, band, MID + KT_SWING, MID, target)
        low = osc_frequency(rundir / "osc_kt_low", prepared, band, MID, MID + KT_SWING, target)
        run_band = band + band_offset
        if not 0 <= run_band < osc.BANDS:
            raise PresetError(f"band {band} moved by {band_offset} leaves the bank")
        center = osc.zero_offset_code(rundir / "center", run_band, target, prepared)
        return band, mids, high, low, center

    def filter_poles():
        poles = blocks.get("filter")
        if poles is None:
            filterdir = sim.prepare(rundir / "filter", header, cells)
            deck = sim.write_deck(filterdir, FILTER.name, FILTER.read_text())
            poles = sim.run(filterdir, deck)
        for key in ("pole1_mhz", "pole2_mhz", "h50_db", "delay_ns"):
            if key not in poles:
                raise PresetError(f"filter bench printed no {key}")
        return poles

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        first = pool.submit(trim_and_line)
        second = pool.submit(band_and_gain)
        band, mids, high, low, center = second.result()
        poles = filter_poles()
        fit, line = first.result()

    vdd = sim.corner_vdd(rundir / "vcdl")
    offset = 2 * KT_SWING / vdd * T_REF
    k_t = (high - low) / offset
    wanted = gain_code(k_t, line["r_d"])
    code = min(7, max(0, wanted))

    # The quiet fit leaves the ring 100 to 700 ppm off once the pulse generator
    # drives both legs every cycle, and the loop would hold that as static error.
    lock_runner = trim_fit.Runner(rundir / "trim_lock", header, cells,
                                  bench=trim_fit.LOCK_BENCH, params=dict(code=code))
    lock = trim_fit.fit_lock(lock_runner, F_REF, fit, log=log)
    best = band
    band += band_offset
    figures = {
        "preset_trim": fit["trim"], "preset_fine": lock["fine"], "preset_frac": lock["frac"],
        "quiet_fine": fit["fine"], "quiet_frac": fit["frac"],
        "preset_error_ppm": fit["preset_error_ppm"], "fine_step_ppm": fit["fine_step_ppm"],
        "preset_lock_shift_ppm": lock["lock_shift_ppm"], "preset_lock_error_ppm": lock["lock_error_ppm"],
        "trim_fit_runs": fit["runs"], "trim_lock_runs": lock["runs"],
        "d_over_t": line["d_over_t"], "r_d": line["r_d"],
        "preset_band": band, "band_offset": band_offset, "preset_center": center, "band_mid_mhz": mids[best] / 1e6,
        "k_t_mhz_per_ns": k_t * 1e-15, "gain_code_wanted": wanted, "preset_code": code,
        "filter_pole1_mhz": poles["pole1_mhz"], "filter_pole2_mhz": poles["pole2_mhz"],
        "filter_h50_db": poles["h50_db"], "filter_delay_ns": poles["delay_ns"],
    }
    presets = {"ratio": RATIO, "band": band, "center": center, "code": code, "trim": fit["trim"],
               "fine": lock["fine"], "frac": round(lock["frac"] * 2 ** FRAC_BITS)}
    return presets, figures, mids[best]


def build_logic(rundir):
    """Compile the integrator trim logic for d_cosim into the run folder."""
    image = Path(rundir) / "int_trim.vvp"
    sources = [str(sim.ROOT / "rtl" / name) for name in ("int_trim.sv", "trim_tracker.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "int_trim", "-o", str(image), *sources], check=True)
    return image


def swap_standins(cells_text, names):
    """Replace the named blocks of a cell netlist by their stand-ins (bring-up only)."""
    for name in names:
        pattern = re.compile(rf"^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n?", re.M | re.S | re.I)
        cells_text = pattern.sub("", cells_text)
        cells_text += "\n" + (STANDIN / f"{name}.sp").read_text()
    return cells_text


def first_edge(t_run):
    return t_run + 2 * T_REF


def loop_params(presets, div_latency_cycles, f_out, shift=0.0, run_time=RUN_TIME, t_run=T_RUN,
                phase_step=PHASE_STEP):
    """Deck parameters for the sequence. The first divider edge is placed phase_step
    after the reference edge two periods after the ring start, and shift moves the
    main ring's start and the divider's release together.

    The main PFD is released on the reference falling edge before that divider edge.
    Released earlier, the reference edge before it would set UP for a whole cycle."""
    t_div = first_edge(t_run) + phase_step - div_latency_cycles / f_out + shift
    params = dict(presets)
    params.update({
        "t_en": f"{T_EN + shift:.6g}",
        "t_run": f"{t_run:.4g}",
        "t_div": f"{t_div:.6g}",
        "t_main": f"{t_run + 1.5 * T_REF:.4g}",
        "t_pfd2": f"{t_run + 1.25 * T_REF:.4g}",
        "tstop": f"{t_run + run_time:.6g}",
    })
    return params


def reference_source(vdd, tstop, step_at=None, step_ppm=0.0, redge=100e-12):
    """The deck's reference as a PWL source, edge for edge the same as its pulse
    source, with the period shortened by step_ppm from the first edge at step_at."""
    points = [(0.0, 0.0)]
    edge, period = 20e-9, T_REF
    while edge < tstop:
        if step_at is not None and edge >= step_at:
            period = T_REF / (1 + step_ppm * 1e-6)
        half = period / 2
        points += [(edge, 0.0), (edge + redge, vdd), (edge + half, vdd), (edge + half + redge, 0.0)]
        edge += period
    lines = ["vref refsrc 0 pwl("]
    for index in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{time:.12g} {value:.6g}" for time, value in points[index:index + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def deck_text(vdd, tstop, step_at=None):
    """Loop deck with the reference stepped at step_at."""
    text = DECK.read_text()
    if step_at is not None:
        pulse = re.compile(r"^vref refsrc 0 pulse\(.*\)$", re.M)
        if not pulse.search(text):
            raise PresetError("loop deck has no pulse reference to replace")
        text = pulse.sub(lambda _: reference_source(vdd, tstop, step_at, STEP_PPM), text, count=1)
    return text


def first_divider_error(path, vdd):
    """Error of the first divider edge against its reference edge, from a run that
    stops soon after it."""
    wave = measure.read_wrdata(path, ["ref_p", "div"])
    ref_edges = measure.crossings(wave["time"], wave["ref_p"], vdd / 2, rising=True)
    div_edges = measure.crossings(wave["time"], wave["div"], vdd / 2, rising=True)
    if div_edges.size == 0:
        raise measure.MeasureError(f"no divider edge in {path}")
    times, errors = measure.phase_errors(ref_edges, div_edges[:1], T_REF)
    if errors.size == 0:
        raise measure.MeasureError(f"first divider edge of {path} is far from every reference edge")
    return float(errors[0])


def aligned_run(rundir, header, cells, presets, f_out, overrides, t_run, phase_step, run_time,
                step_at=None):
    """A short run finds where the divider's first edge lands, then the main ring's
    start and the divider's release move together by the difference and the rest
    of the sequence stays where it was. Returns the run folder and its CPU."""
    before = trim_fit.cpu_seconds()
    stop = t_run + run_time
    aligndir = sim.prepare(rundir / "align", header, cells)
    vdd = sim.corner_vdd(aligndir)
    text = deck_text(vdd, stop, step_at)
    build_logic(aligndir)
    params = loop_params(presets, RATIO, f_out, t_run=t_run, phase_step=phase_step)
    params.update(overrides)
    params["tstop"] = f"{first_edge(t_run) + T_REF / 4:.6g}"
    sim.run(aligndir, sim.write_deck(aligndir, "loop.sp", text, params))
    unaligned = first_divider_error(aligndir / "loop_wave.txt", vdd)

    loopdir = sim.prepare(rundir / "loop", header, cells)
    build_logic(loopdir)
    params = loop_params(presets, RATIO, f_out, shift=phase_step - unaligned, run_time=run_time,
                         t_run=t_run, phase_step=phase_step)
    params.update(overrides)
    sim.run(loopdir, sim.write_deck(loopdir, "loop.sp", text, params))
    return loopdir, vdd, unaligned, trim_fit.cpu_seconds() - before


def ring_fit(rundir, header, cells, standin_cells, band, center, target, vdd):
    """Main ring frequency against v(ictl_p) at the run's band and centering code.
    The transistor ring gives the frequency at three V-to-I inputs (mid-range and
    KT_SWING either side) and the stand-in, whose starvers load the V-to-I alike
    but never kick it, gives v(ictl_p) at the same inputs. An exact quadratic
    through the three pairs is the stand-in's tuning law."""
    offset = KT_SWING * OSC_TREF / vdd
    params = dict(band=band, npoints=3, vinp=MID, vinn=MID, fest=f"{target:.4g}",
                  center_a=center, center_b=center, center_c=center,
                  offset_a=0, offset_b=f"{offset:.4g}", offset_c=f"{-offset:.4g}")
    points = {}
    for name, netlist in (("ring_fit", cells), ("ring_fit_standin", standin_cells)):
        folder = sim.prepare(rundir / name, header, netlist)
        values = sim.run(folder, sim.write_deck(folder, osc.DECK.name, osc.DECK.read_text(), params))
        keys = ["f_mhz", "vctl_v", "f_b_mhz", "vctl_b_v", "f_c_mhz", "vctl_c_v"]
        missing = [key for key in keys if key not in values]
        if missing:
            raise PresetError(f"osc deck printed no {', '.join(missing)}, see {folder}")
        points[name] = values
    freqs = np.array([points["ring_fit"][key] for key in ("f_mhz", "f_b_mhz", "f_c_mhz")]) * 1e6
    volts = np.array([points["ring_fit_standin"][key] for key in ("vctl_v", "vctl_b_v", "vctl_c_v")])
    if not (freqs[1] > freqs[0] > freqs[2]):
        raise PresetError(f"ring frequency is not monotonic in the V-to-I input: {freqs / 1e6} MHz")
    if np.min(np.abs(np.diff(np.sort(volts)))) < 1e-6:
        raise PresetError(f"v(ictl_p) does not move with the V-to-I input: {volts} V")
    k2, k1, f0 = np.polyfit(volts - volts[0], freqs, 2)
    return {"f0": f0, "v0": volts[0], "k1": k1, "k2": k2}


def fitted_cells(cells_text, fit):
    """Cell netlist with the main ring, divider and output buffer replaced by stand-ins,
    the main ring's tuning law set from fit."""
    text = swap_standins(cells_text, SETTLE_STANDINS)
    line = re.compile(r"^\.param f0=\S+ v0=\S+ k1=\S+ k2=\S+$", re.M)
    if len(line.findall(text)) != 1:
        raise PresetError("main ring stand-in has no single tuning-law .param line")
    law = f".param f0={fit['f0']:.9g} v0={fit['v0']:.9g} k1={fit['k1']:.9g} k2={fit['k2']:.9g}"
    return line.sub(law, text, count=1)


def lock_window_figures(wave, vdd, t_run, stop):
    """Lock verdict, phase errors and the first main pulse of a run, judged over
    the SETTLED before stop."""
    half = vdd / 2
    ref_edges = measure.crossings(wave["time"], wave["ref_p"], half, rising=True)
    div_edges = measure.crossings(wave["time"], wave["div"], half, rising=True)
    _, first_width = measure.first_pulse(wave["time"], wave["up_main"], wave["dn_main"], half,
                                         t_run + 1.5 * T_REF)
    times, errors = measure.phase_errors(ref_edges, div_edges, T_REF)
    before = times <= stop
    lock = measure.lock_figures(ref_edges, times[before], errors[before], stop - SETTLED, stop)
    figures = {
        "settle_locked": lock["locked"],
        "static_phase_error_ps": abs(lock["mean_s"]) * 1e12,
        "phase_deviation_ps": lock["deviation_s"] * 1e12,
        "initial_phase_error_ps": errors[0] * 1e12 if errors.size else math.nan,
        "first_pulse_ns": first_width * 1e9,
        "settling_us": (measure.settling_time(times[before], errors[before], lock["mean_s"]) - t_run) * 1e6,
    }
    return figures, times, errors, lock["mean_s"]


WAVE = ["ref_p", "div", "clk_out", "idd", "up_main", "dn_main"]


def transistor_figures(wave, vdd, t_run, offset, settled_mean):
    """Ten reference cycles on transistors, started in lock with the divider offset
    late: every cycle counts RATIO output edges, the loop pulls the error back
    toward its settled value, and power and spur over the last half."""
    half = vdd / 2
    ref_edges = measure.crossings(wave["time"], wave["ref_p"], half, rising=True)
    div_edges = measure.crossings(wave["time"], wave["div"], half, rising=True)
    out_edges = measure.crossings(wave["time"], wave["clk_out"], half, rising=True)
    times, errors = measure.phase_errors(ref_edges, div_edges, T_REF)
    if errors.size < TRANSISTOR_CYCLES:
        raise measure.MeasureError(f"transistor run has {errors.size} divider edges, "
                                   f"not {TRANSISTOR_CYCLES}")
    counts = [int(np.count_nonzero((out_edges >= a) & (out_edges < b)))
              for a, b in zip(div_edges[:-1], div_edges[1:])]
    first = errors[0] - settled_mean
    last = errors[-1] - settled_mean
    correction = math.copysign(1.0, offset) * (first - last)
    stop = wave["time"][-1]
    start = stop - TRANSISTOR_CYCLES / 2 * T_REF
    return {
        "transistor_count_min": min(counts), "transistor_count_max": max(counts),
        "transistor_first_error_ps": errors[0] * 1e12, "transistor_last_error_ps": errors[-1] * 1e12,
        "transistor_correction_ps": correction * 1e12,
        "transistor_ok": int(min(counts) == max(counts) == RATIO and correction > 0 and first * offset > 0),
        "spur_dbc": measure.spur_dbc(out_edges, F_REF, start, stop),
        "power_mw": measure.average_power(wave["time"], wave["idd"], vdd, start, stop) * 1e3,
        "f_out_mhz": (len(out_edges[out_edges >= start]) - 1) / (out_edges[-1] - out_edges[out_edges >= start][0]) / 1e6,
    }


def bench_failures(figures):
    """Checks of the bench itself, apart from the limits of the sign-off."""
    failures = []
    if not figures["first_pulse_ns"] <= FIRST_PULSE_MAX * 1e9:
        failures.append(f"first main PFD pulse of {figures['first_pulse_ns']:.3g} ns is a kick, not a phase step")
    wanted = figures.get("gain_code_wanted")
    if wanted is not None and not 0 <= wanted <= 7:
        failures.append(f"the loop wants gain code {wanted:g}, outside 0 to 7")
    lock_error = figures.get("preset_lock_error_ppm")
    if lock_error is not None and not abs(lock_error) <= trim_fit.LOCK_WINDOW_PPM:
        failures.append(f"the trim preset is {lock_error:+.1f} ppm off in the lock state")
    return failures


def model_params(rundir, corner, log, keep=None):
    """Parameter file of the model from the block benches on this run's netlist."""
    values = block_params.measure(rundir / "blocks", corner, log=log, keep=keep)
    path = rundir / "params.txt"
    block_params.write(values, path, rundir / "params.json")
    return path


def step_figures(params_path, presets, times, errors, mean, step_at, step_time, builddir):
    """The settling run after its reference frequency step against the model through
    the same step, edge by edge from the step."""
    after = times >= step_at
    model_times, model_errors = model.frequency_step(
        params_path, presets, STEP_PPM, step_at * 1e6, (step_at + step_time) * 1e6, builddir=builddir)
    count = min(model_times.size, int(np.count_nonzero(after)))
    run_times = times[after][:count] - step_at
    if count < 16 or np.max(np.abs(model_times[:count] - run_times)) > T_REF / 4:
        raise PresetError("the model's and the settling run's edges after the step do not line up")
    return {"frequency_step_error_pct": model.step_error_pct(model_errors[:count], errors[after][:count]),
            "step_peak_error_ps": float(np.max(np.abs(errors[after] - mean))) * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(sim.HAND_CORNERS), help="run by hand at this corner")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--standin", default="", help="bring-up: blocks replaced by stand-ins")
    parser.add_argument("--preset", action="append", default=[], help="bring-up: NAME=VALUE deck parameter")
    parser.add_argument("--no-blocks", action="store_true", help="bring-up: skip the block runs, fixed presets")
    parser.add_argument("--no-model", action="store_true", help="bring-up: no model beside the runs")
    parser.add_argument("--band-offset", type=int, default=0, help="run with the band K steps off its best")
    parser.add_argument("--run-time", type=float, default=RUN_TIME * 1e6, help="settling run after the ring start, in us")
    parser.add_argument("--step-time", type=float, default=STEP_TIME * 1e6, help="run after the frequency step, in us")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="block runs at once")
    args = parser.parse_args(argv)
    run_time = args.run_time * 1e-6
    step_time = args.step_time * 1e-6
    if run_time < SETTLED + 5 * T_REF:
        parser.error(f"a run of {args.run_time} us leaves no settled window of {SETTLED * 1e6:g} us")

    rundir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/hand/loop").resolve()
    log = lambda line: print(line, file=sys.stderr)  # noqa: E731
    standins = [name for name in args.standin.split(",") if name]
    if args.corner:
        header, cells = sim.hand_header(args.corner), sim.hand_cells(BLOCKS)
    else:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if standins:
        cells = swap_standins(cells, standins)

    overrides = dict(item.split("=", 1) for item in args.preset)
    before = trim_fit.cpu_seconds()
    params_path, blocks = None, {}
    if not args.no_model:
        params_path = model_params(rundir, args.corner, log, blocks)
        if standins:
            blocks = {}
    if args.no_blocks:
        presets = {"ratio": RATIO, "band": 8 + args.band_offset, "center": 1024, "code": 5, "trim": 128,
                   "fine": 32, "frac": 0}
        figures, f_band = {}, RATIO * F_REF
    else:
        presets, figures, f_band = corner_presets(rundir, header, cells, band_offset=args.band_offset,
                                                  log=log, jobs=args.jobs, blocks=blocks)
    prepared = sim.prepare(rundir / "corner", header, cells)
    vdd = sim.corner_vdd(prepared)
    fit = ring_fit(rundir, header, cells, swap_standins(cells, SETTLE_STANDINS), presets["band"],
                   presets["center"], f_band, vdd)
    figures.update({f"ring_fit_{key}": value for key, value in fit.items()})
    figures["preset_cpu_s"] = trim_fit.cpu_seconds() - before

    # settling run, then the reference frequency step
    step_at = T_RUN + run_time
    settledir, vdd, unaligned, cpu = aligned_run(
        rundir / "settle", header, fitted_cells(cells, fit), presets, f_band, overrides,
        T_RUN, PHASE_STEP, run_time + step_time, step_at=step_at)
    figures["settle_unaligned_error_ps"] = unaligned * 1e12
    figures["settle_cpu_s"] = cpu
    wave = measure.read_wrdata(settledir / "loop_wave.txt", WAVE)
    settle, times, errors, mean = lock_window_figures(wave, vdd, T_RUN, step_at)

    figures.update(settle)
    failures = []
    if params_path is not None:
        inside = times <= step_at
        try:
            figures["phase_step_error_pct"], _, _ = model.phase_step_agreement(
                params_path, presets, times[inside], errors[inside], T_RUN, builddir=rundir / "model")
            figures.update(step_figures(params_path, presets, times, errors, mean, step_at, step_time,
                                        rundir / "model"))
        except (model.ModelError, PresetError) as error:
            failures.append(f"model beside the settling run: {error}")

    # Ten reference cycles on transistors, started in lock with the divider late.
    # The ripple filter forgets its state within a cycle, so the lock presets and
    # the settled phase error are the whole lock state.
    tr_dir, vdd, unaligned, cpu = aligned_run(
        rundir / "transistor", header, cells, presets, f_band, overrides, T_RUN_TRANSISTOR,
        mean + TRANSISTOR_OFFSET, (TRANSISTOR_CYCLES + 2.25) * T_REF)
    figures["transistor_cpu_s"] = cpu
    tr_wave = measure.read_wrdata(tr_dir / "loop_wave.txt", WAVE)
    figures.update(transistor_figures(tr_wave, vdd, T_RUN_TRANSISTOR, TRANSISTOR_OFFSET, mean))
    figures["locked"] = int(settle["settle_locked"] and figures["transistor_ok"])
    figures["cpu_s"] = trim_fit.cpu_seconds() - before
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")

    failures += bench_failures(figures)
    for failure in failures:
        print(f"loop bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
