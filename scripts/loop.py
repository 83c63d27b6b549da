"""Loop bench: block runs for the presets, then the whole transistor loop at N = 12."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopeq  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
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
OSC_KT = sim.ROOT / "benches" / "osc_kt.sp"
FRAC_BITS = 18
MID = 0.012
KT_SWING = 0.05
STANDIN = sim.ROOT / "benches" / "standin"

# loop timing: the integrating ring starts on a reference rising edge, its
# delayed edge meets the reference falling edge 1.5 periods later. The codes
# are loaded on the first reference edge (20 ns) and the ring starts 180 ns
# later, because a ring whose trim nodes are still settling runs its first
# periods short (1 % at 75 ns, 0.2 % at 125 ns).
T_REF_FIRST = 20e-9
T_RUN = 200e-9
T_EN = T_RUN - 90e-9
PHASE_STEP = 0.5e-9
FIRST_PULSE_MAX = 1e-9
SETTLED = 0.3e-6
F_STEP_AT = 0.8e-6
F_STEP_PPM = 1000
RUN_TIME = 1.2e-6
REF_EDGE = 100e-12

TSTEP = T_REF / trim_fit.STEPS

# the integrator preset must hold the ring this close to f_ref in the lock
# state; the fit aims at trim_fit.LOCK_WINDOW_PPM within it
PRESET_LIMIT_PPM = 200

# crossover after gain trim
CROSSOVER = 1.4e6

# Centering: settled runs until the ring is this close to N f_ref, at most CENTER_RUNS
CENTER_WINDOW = 300e-6
CENTER_RUNS = 3

BLOCKS = ["bias", "ref_buffer", "pfd", "pulse_gen", "int_ring", "vcdl", "ripple_filter",
          "v2i", "main_ring", "out_buffer", "divider"]


class PresetError(RuntimeError):
    pass


def osc_frequency(rundir, prepared, band, vinp, vinn, fest, center=1024):
    """Main ring frequency at one band, centering code and pair of v2i inputs (osc
    deck), at the lock run's own largest time step, counted once the ring has
    settled."""
    sim.prepare(rundir, *prepared)
    params = dict(band=band, vinp=vinp, vinn=vinn, center_a=center, fest=f"{fest:.4g}",
                  tstep_max=f"{TSTEP:.4g}", tsettle=block_params.SETTLE,
                  ncyc=block_params.SETTLED_CYCLES)
    deck = sim.write_deck(rundir, osc.DECK.name, osc.DECK.read_text(), params)
    values = sim.run(rundir, deck)
    if "f_mhz" not in values:
        raise PresetError(f"no oscillation at band {band}, see {rundir}")
    return values["f_mhz"] * 1e6


def osc_gain_pair(rundir, prepared, band, fest, center):
    """Main ring frequencies with KT_SWING on the V-to-I's inp and then on its inn,
    counted in one run (osc_kt deck). At fast the switched-out bank units' plates
    land on a different level at every operating point and move the ring by up
    to 0.7 %, so two runs of their own can read a gain off by a factor of 3."""
    sim.prepare(rundir, *prepared)
    params = dict(band=band, center=center, vinp=MID, vinn=MID, swing=KT_SWING, fest=f"{fest:.4g}",
                  tstep_max=f"{TSTEP:.4g}", tsettle=block_params.SETTLE, ncyc=block_params.SETTLED_CYCLES)
    deck = sim.write_deck(rundir, OSC_KT.name, OSC_KT.read_text(), params)
    values = sim.run(rundir, deck)
    if "f_high_mhz" not in values or "f_low_mhz" not in values:
        raise PresetError(f"no gain pair at band {band}, see {rundir}")
    return values["f_high_mhz"] * 1e6, values["f_low_mhz"] * 1e6


def gain_code(k_t, r_d, ks_table, crossover=CROSSOVER, ratio=RATIO):
    """Pulse-generator code whose proportional path crosses over nearest crossover,
    and the code the loop wants, interpolated in log k_s between the table's codes
    and extrapolated past its ends, so that a loop outside 0 to 7 shows it."""
    if k_t <= 0 or r_d <= 0:
        raise PresetError(f"no loop gain from K_t {k_t} and r_D {r_d}")
    table = [float(k_s) for k_s in ks_table]
    if len(table) < 2 or any(not b > a > 0 for a, b in zip(table, table[1:])):
        raise PresetError(f"k_s table {table} is not positive and rising")
    code = loopeq.gain_code(k_t, r_d, table, crossover, ratio, f_ref=F_REF)
    k_s = ratio * F_REF * 2 * math.pi * crossover / (k_t * r_d)
    below = max(0, min(len(table) - 2, int(np.searchsorted(table, k_s)) - 1))
    wanted = below + math.log(k_s / table[below]) / math.log(table[below + 1] / table[below])
    return code, wanted


def ks_table(values):
    """Per-code k_s of the pulse generator, the mean of its two channels, from the
    model's parameters."""
    table = []
    for code in range(8):
        keys = (f"pgen_ks_up_c{code}", f"pgen_ks_dn_c{code}")
        if any(key not in values for key in keys):
            raise PresetError(f"parameters lack the pulse generator's k_s at code {code}")
        table.append((values[keys[0]] + values[keys[1]]) / 2)
    return table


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


def settled_center(measure, block, band, target, runs=CENTER_RUNS):
    """Centering code whose settled ring lies nearest target. The first code comes
    from the block parameters; each further run moves it by the secant of the
    last two runs, or by the DAC's mean slope while only one is known. measure(code)
    returns the settled frequency in Hz. Returns the code, its frequency and the
    number of runs."""
    codes = [model.center_code(block, band, target / 1e6)]
    freqs = [measure(codes[0])]
    while len(codes) < runs and abs(target / freqs[-1] - 1) > CENTER_WINDOW:
        if len(codes) > 1 and freqs[-1] != freqs[-2]:
            slope = (freqs[-1] / freqs[-2] - 1) / (codes[-1] - codes[-2])
        else:
            slope = model.center_shift(block, codes[-1] + 1) - model.center_shift(block, codes[-1])
        if not slope > 0:
            break
        code = int(round(codes[-1] + (target / freqs[-1] - 1) / slope))
        code = min(max(code, 0), 2047)
        if code in codes:
            break
        codes.append(code)
        freqs.append(measure(code))
    best = min(range(len(codes)), key=lambda k: abs(math.log(freqs[k] / target)))
    return codes[best], freqs[best], len(codes)


def corner_presets(rundir, header, cells, log, block, band_offset=0, jobs=2, blocks=None):
    """Block runs at the corner: integrator trim fit, line delay and share, the
    centering code and oscillator gain in the band whose mid-range frequency in
    the block parameters (block) lies nearest N f_ref, and the gain code. The
    trim fit, line and filter come from blocks when the model's block runs made
    them already. Returns the presets of the quiet ring, their figures, the
    band's frequency and a function that finishes the presets in the lock state."""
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
        mids = {b: block[f"band_{b}_mid_mhz"] * 1e6 for b in range(osc.BANDS)}
        band = model.nearest_band(block, RATIO)
        run_band = band + band_offset
        if not 0 <= run_band < osc.BANDS:
            raise PresetError(f"band {band} moved by {band_offset} leaves the bank")

        def settled_at(code):
            return osc_frequency(rundir / f"center_{code:04d}", prepared, run_band, MID, MID, target, code)

        try:
            center, settled, runs = settled_center(settled_at, block, run_band, target)
        except model.ModelError as error:
            raise PresetError(str(error)) from None
        high, low = osc_gain_pair(rundir / "osc_kt", prepared, run_band, target, center)

        # the model beside the run takes the settled ring's offset from its own
        offset_ppm = (settled / (model.ring_mhz(block, run_band, center) * 1e6) - 1) * 1e6
        return band, mids, high, low, center, offset_ppm, (settled / target - 1) * 1e6, runs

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
        band, mids, high, low, center, step_offset_ppm, center_error_ppm, center_runs = second.result()
        poles = filter_poles()
        fit, line = first.result()

    vdd = sim.corner_vdd(sim.prepare(rundir / "corner", header, cells))
    offset = 2 * KT_SWING / vdd * T_REF
    k_t = (high - low) / offset
    code, wanted = gain_code(k_t, line["r_d"], ks_table(block))
    best = band
    band += band_offset
    figures = {
        "preset_trim": fit["trim"], "quiet_fine": fit["fine"], "quiet_frac": fit["frac"],
        "preset_error_ppm": fit["preset_error_ppm"], "fine_step_ppm": fit["fine_step_ppm"],
        "main_step_offset_ppm": step_offset_ppm, "preset_center_error_ppm": center_error_ppm,
        "center_runs": center_runs, "trim_fit_runs": fit["runs"],
        "d_over_t": line["d_over_t"], "r_d": line["r_d"],
        "preset_band": band, "band_offset": band_offset, "preset_center": center, "band_mid_mhz": mids[best] / 1e6,
        "k_t_mhz_per_ns": k_t * 1e-15, "gain_code_wanted": wanted, "preset_code": code,
        "filter_pole1_mhz": poles["pole1_mhz"], "filter_pole2_mhz": poles["pole2_mhz"],
        "filter_h50_db": poles["h50_db"], "filter_delay_ns": poles["delay_ns"],
    }
    quiet = {"ratio": RATIO, "band": band, "center": center, "code": code, "trim": fit["trim"],
             "fine": fit["fine"], "frac": round(fit["frac"] * 2 ** FRAC_BITS)}

    def lock_state():
        """The quiet fit leaves the ring 100 to 700 ppm off once the pulse generator
        drives both legs every cycle, and the loop would hold that as static
        error, so the preset moves by what the lock bench shows. Then the time
        step's convergence of the preset on the quiet ring, at the step and at half."""
        lock_runner = trim_fit.Runner(rundir / "trim_lock", header, cells,
                                      bench=trim_fit.LOCK_BENCH, params=dict(code=code))
        lock = trim_fit.fit_lock(lock_runner, F_REF, fit, log=log)
        step_runner = trim_fit.Runner(rundir / "step_check", header, cells)
        step_check_ppm = trim_fit.step_check_ppm(step_runner, fit["trim"], lock["fine"], lock["frac"], F_REF,
                                                 run=trim_fit.STEP_CHECK_RUN)
        presets = dict(quiet, fine=lock["fine"], frac=round(lock["frac"] * 2 ** FRAC_BITS))
        return presets, {"preset_fine": lock["fine"], "preset_frac": lock["frac"],
                         "preset_lock_shift_ppm": lock["lock_shift_ppm"],
                         "preset_lock_error_ppm": lock["lock_error_ppm"], "trim_lock_runs": lock["runs"],
                         "preset_step_check_ppm": step_check_ppm}

    return quiet, figures, mids[best], lock_state


def build_logic(rundir):
    """Compile the integrator trim logic for d_cosim into the run folder."""
    image = Path(rundir) / "int_trim.vvp"
    sources = [str(sim.ROOT / "rtl" / name) for name in ("int_trim.sv", "trim_tracker.sv", "ring_hold.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "int_trim", "-o", str(image), *sources], check=True)
    return image


def swap_standins(cells_text, names):
    """Replace the named blocks of a cell netlist by their stand-ins (bring-up only)."""
    for name in names:
        pattern = re.compile(rf"^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n?", re.M | re.S | re.I)
        cells_text = pattern.sub("", cells_text)
        cells_text += "\n" + (STANDIN / f"{name}.sp").read_text()
    return cells_text


FIRST_EDGE = T_RUN + 2 * T_REF


def reference_edges(stop, step_at=None, step_ppm=0.0, first=T_REF_FIRST):
    """Rising edges of the reference up to stop. From the edge at step_at on (or
    the first edge after it), the period is T_REF / (1 + step_ppm 1e-6)."""
    if stop <= first:
        raise PresetError("reference stops before its first edge")
    stepped = T_REF / (1 + step_ppm * 1e-6)
    edges = [first]
    while True:
        period = stepped if step_at is not None and edges[-1] >= step_at - T_REF / 4 else T_REF
        if edges[-1] + period > stop:
            return np.array(edges)
        edges.append(edges[-1] + period)


def reference_source(path, vdd, stop, step_at=None, step_ppm=0.0, edge=REF_EDGE):
    """Write the reference as a piecewise-linear source with real edges, high for
    the first half of each period."""
    rises = reference_edges(stop, step_at, step_ppm)
    periods = np.diff(np.append(rises, rises[-1] + T_REF))
    points = ["0 0"]
    for rise, period in zip(rises, periods):
        fall = rise + period / 2
        points += [f"{rise:.12g} 0", f"{rise + edge:.12g} {vdd:g}", f"{fall:.12g} {vdd:g}",
                   f"{fall + edge:.12g} 0"]
    text = "* reference, generated by scripts/loop.py\nvref refsrc 0 pwl(\n"
    text += "".join(f"+ {point}\n" for point in points) + "+ )\n"
    Path(path).write_text(text)
    return rises


def loop_params(presets, div_latency_cycles, f_out, shift=0.0, run_time=RUN_TIME):
    """Deck parameters for the sequence. The first divider edge is placed PHASE_STEP
    after the reference edge two periods after the ring start, and shift moves the
    main ring's start and the divider's release together.

    The main PFD is released on the reference falling edge before that divider edge.
    Released earlier, the reference edge before it would set UP for a whole cycle."""
    t_div = FIRST_EDGE + PHASE_STEP - div_latency_cycles / f_out + shift
    params = dict(presets)
    params.update({
        "t_en": f"{T_EN + shift:.6g}",
        "t_run": f"{T_RUN:.4g}",
        "t_div": f"{t_div:.6g}",
        "t_main": f"{T_RUN + 1.5 * T_REF:.4g}",
        "t_pfd2": f"{T_RUN + 1.25 * T_REF:.4g}",
        "tstop": f"{T_RUN + run_time:.6g}",
        "tstep": f"{TSTEP:.4g}",
    })
    return params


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


def figures_from_wave(path, vdd, step_at=T_RUN + F_STEP_AT, run_time=RUN_TIME):
    """Lock, spur and power figures of a lock run over the SETTLED window before
    the frequency step, the settling of the frequency step, and the phase error at
    each reference edge (times, errors in seconds)."""
    wave = measure.read_wrdata(path, ["ref_p", "div", "clk_out", "idd", "up_main", "dn_main"])
    half = vdd / 2
    ref_edges = measure.crossings(wave["time"], wave["ref_p"], half, rising=True)
    div_edges = measure.crossings(wave["time"], wave["div"], half, rising=True)
    out_edges = measure.crossings(wave["time"], wave["clk_out"], half, rising=True)
    _, first_width = measure.first_pulse(wave["time"], wave["up_main"], wave["dn_main"], half,
                                         T_RUN + 1.5 * T_REF)
    stop = min(step_at, T_RUN + run_time)
    start = stop - SETTLED
    times, errors = measure.phase_errors(ref_edges, div_edges, T_REF)
    lock = measure.lock_figures(ref_edges, times, errors, start, stop)
    before = times < stop
    figures = {
        "locked": lock["locked"],
        "static_phase_error_ps": abs(lock["mean_s"]) * 1e12,
        "phase_deviation_ps": lock["deviation_s"] * 1e12,
        "initial_phase_error_ps": errors[0] * 1e12 if errors.size else math.nan,
        "first_pulse_ns": first_width * 1e9,
        "settling_us": (measure.settling_time(times[before], errors[before], lock["mean_s"]) - T_RUN) * 1e6,
        "spur_dbc": measure.spur_dbc(out_edges, F_REF, start, stop),
        "power_mw": measure.average_power(wave["time"], wave["idd"], vdd, start, stop) * 1e3,
        "f_out_mhz": (len(out_edges[(out_edges >= start) & (out_edges <= stop)]) - 1)
        / (out_edges[out_edges <= stop][-1] - out_edges[out_edges >= start][0]) / 1e6,
    }
    end = T_RUN + run_time
    if step_at < end - SETTLED / 2:
        after = times >= step_at
        tail = after & (times >= end - SETTLED / 2)
        if np.count_nonzero(tail) < 4:
            raise measure.MeasureError("too few edges at the end of the frequency step")
        final = float(np.mean(errors[tail]))
        figures["step_static_shift_ps"] = (final - lock["mean_s"]) * 1e12
        figures["step_peak_ps"] = float(np.max(np.abs(errors[after] - lock["mean_s"]))) * 1e12
        figures["step_settling_us"] = (measure.settling_time(times[after], errors[after], final)
                                       - step_at) * 1e6
    return figures, times, errors


def step_agreements(model_times, model_errors, times, errors, step_at):
    """Agreement of the model with the transistor run on the phase step (edges
    before step_at) and on the frequency step (edges from step_at), each as
    model.step_error_pct. Times are aligned edge by edge."""
    model_times = np.asarray(model_times, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    count = min(times.size, model_times.size)
    if count < 32:
        raise model.ModelError("too few edges to compare the model with the transistor run")
    if np.max(np.abs(model_times[:count] - times[:count])) > T_REF / 4:
        raise model.ModelError("the model's and the transistor run's reference edges do not line up")
    split = int(np.count_nonzero(times[:count] < step_at))
    if split < 16 or count - split < 16:
        raise model.ModelError("the frequency step leaves fewer than 16 edges on one side")
    phase = model.step_error_pct(model_errors[:split], errors[:split])
    frequency = model.step_error_pct(model_errors[split:count], errors[split:count])
    return phase, frequency


def model_params(rundir, corner, log, keep=None):
    """Parameter file of the model from the block benches on this run's netlist."""
    values = block_params.measure(rundir / "blocks", corner, log=log, keep=keep)
    path = rundir / "params.txt"
    block_params.write(values, path, rundir / "params.json")
    return path


def model_beside(params_path, presets, times, errors, step_at, builddir, main_offset_ppm=0.0):
    """The model from the transistor run's presets, first error and sequence,
    with the same reference frequency step, against the transistor run. Returns
    the phase-step and frequency-step agreement (model.step_error_pct)."""
    params = block_params.read(params_path)
    buffer = params["ref_p_delay_ns"] * 1e-9
    times = np.asarray(times, dtype=float) - T_RUN
    keep = times >= 0
    times, errors = times[keep], np.asarray(errors, dtype=float)[keep]
    if times.size < 32:
        raise model.ModelError("the transistor run has too few edges after its start")
    stop_us = (times[-1] + T_REF) * 1e6
    first_ns = (errors[0] + buffer) * 1e9
    report = {}
    model.phase_step(params_path, presets, first_ns, 2, 1.5, stop_us, builddir=builddir, report=report,
                     main_offset_ppm=main_offset_ppm)
    # the model's ring starts at start_s, so its run ends that much later
    at_us = (report["start_s"] + step_at - T_RUN - T_REF / 4) * 1e6
    stop_us += report["start_s"] * 1e6
    model_times, model_errors = model.phase_step(params_path, presets, first_ns, 2, 1.5, stop_us,
                                                 builddir=builddir, fstep_ppm=F_STEP_PPM, fstep_at_us=at_us,
                                                 main_offset_ppm=main_offset_ppm)
    return step_agreements(model_times, model_errors - buffer, times, errors, step_at - T_RUN)


def bench_failures(figures):
    """Checks of the bench itself, apart from the limits of the sign-off."""
    failures = []
    if not figures["first_pulse_ns"] <= FIRST_PULSE_MAX * 1e9:
        failures.append(f"first main PFD pulse of {figures['first_pulse_ns']:.3g} ns is a kick, not a phase step")
    wanted = figures.get("gain_code_wanted")
    if wanted is not None and not -0.5 <= wanted <= 7.5:
        failures.append(f"the loop wants gain code {wanted:.2f}, outside 0 to 7")
    lock_error = figures.get("preset_lock_error_ppm")
    if lock_error is not None and not abs(lock_error) <= PRESET_LIMIT_PPM:
        failures.append(f"the trim preset is {lock_error:+.1f} ppm off in the lock state")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(sim.HAND_CORNERS), help="run by hand at this corner")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--standin", default="", help="bring-up: blocks replaced by stand-ins")
    parser.add_argument("--preset", action="append", default=[], help="bring-up: NAME=VALUE deck parameter")
    parser.add_argument("--no-blocks", action="store_true", help="bring-up: skip the block runs, fixed presets")
    parser.add_argument("--no-model", action="store_true", help="bring-up: no model beside the run")
    parser.add_argument("--params", help="bring-up: block parameters of an earlier run at the same corner")
    parser.add_argument("--band-offset", type=int, default=0, help="run with the band K steps off its best")
    parser.add_argument("--run-time", type=float, default=RUN_TIME * 1e6, help="loop run after the ring start, in us")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="block runs at once")
    args = parser.parse_args(argv)
    run_time = args.run_time * 1e-6
    if run_time < SETTLED + 5 * T_REF:
        parser.error(f"a run of {args.run_time} us leaves no settled window of {SETTLED * 1e6:g} us")

    rundir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/hand/loop")
    standins = [name for name in args.standin.split(",") if name]
    if args.corner:
        blocks = [name for name in BLOCKS if name not in standins]
        header, cells = sim.hand_header(args.corner), sim.hand_cells(blocks)
    else:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if standins:
        cells = swap_standins(cells, standins)

    overrides = dict(item.split("=", 1) for item in args.preset)
    log = lambda line: print(line, file=sys.stderr)  # noqa: E731
    before = trim_fit.cpu_seconds()
    params_path, block, blocks = None, None, {}
    if args.params:
        params_path = Path(args.params).resolve()
    elif not args.no_model:
        params_path = model_params(rundir.resolve(), args.corner, log, blocks)
        if standins:
            blocks = {}
    if params_path is not None:
        block = block_params.read(params_path)
    block_cpu = trim_fit.cpu_seconds() - before
    lock_state = None
    if args.no_blocks:
        presets = {"ratio": RATIO, "band": 8 + args.band_offset, "center": 1024, "code": 5, "trim": 128,
                   "fine": 32, "frac": 0}
        figures, f_band = {}, RATIO * F_REF
    else:
        if block is None:
            parser.error("the presets need the model's parameters for the k_s table")
        presets, figures, f_band, lock_state = corner_presets(rundir, header, cells, log, block,
                                                              band_offset=args.band_offset, jobs=args.jobs,
                                                              blocks=blocks)
    figures["block_cpu_s"] = block_cpu
    div_latency = RATIO
    f_out = f_band

    # The divider's first edge lands at an unknown phase of its clock. A short run
    # finds it, then the main ring's start and the divider's release move together
    # by the difference and the rest of the sequence stays where it was. It runs
    # beside the lock-state trim runs on the quiet ring's fine code, which moves
    # the ring's edge at PFD2's first pulse by under 20 ps and the main ring by
    # under 1 ps before the first divider edge.
    def align(quiet):
        aligndir = sim.prepare(rundir / "align", header, cells)
        build_logic(aligndir)
        params = loop_params(quiet, div_latency, f_out)
        params.update(overrides)
        params["tstop"] = f"{FIRST_EDGE + T_REF / 4:.6g}"
        reference_source(aligndir / "ref_source.spice", vdd, FIRST_EDGE + T_REF)
        sim.run(aligndir, sim.write_deck(aligndir, "loop.sp", DECK.read_text(), params))
        return first_divider_error(aligndir / "loop_wave.txt", vdd)

    vdd = sim.corner_vdd(sim.prepare(rundir / "corner", header, cells))
    with ThreadPoolExecutor(max_workers=2) as pool:
        aligned = pool.submit(align, presets)
        if lock_state is not None:
            presets, lock_figures = lock_state()
            figures.update(lock_figures)
        unaligned = aligned.result()
    shift = PHASE_STEP - unaligned
    figures["unaligned_error_ps"] = unaligned * 1e12
    figures["preset_cpu_s"] = trim_fit.cpu_seconds() - before - block_cpu

    loopdir = sim.prepare(rundir / "loop", header, cells)
    build_logic(loopdir)
    params = loop_params(presets, div_latency, f_out, shift=shift, run_time=run_time)
    params.update(overrides)
    deck = sim.write_deck(loopdir, "loop.sp", DECK.read_text(), params)
    step_at = T_RUN + F_STEP_AT
    reference_source(loopdir / "ref_source.spice", vdd, T_RUN + run_time + T_REF, step_at, F_STEP_PPM)
    before = trim_fit.cpu_seconds()
    started = time.time()
    sim.run(loopdir, deck)
    cpu = trim_fit.cpu_seconds() - before
    wave_figures, times, errors = figures_from_wave(loopdir / "loop_wave.txt", vdd, step_at, run_time)
    figures.update(wave_figures)
    figures["cpu_s"] = cpu
    figures["cpu_s_per_us"] = cpu / (T_RUN + run_time) * 1e-6
    figures["wall_s"] = time.time() - started

    # the model from the same presets and start
    failures = []
    if params_path is not None:
        try:
            figures["phase_step_error_pct"], figures["frequency_step_error_pct"] = model_beside(
                params_path, presets, times, errors, step_at, (rundir / "model").resolve(),
                figures.get("main_step_offset_ppm", 0.0))
        except model.ModelError as error:
            failures.append(f"model beside the transistor run: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")

    failures += bench_failures(figures)
    for failure in failures:
        print(f"loop bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
