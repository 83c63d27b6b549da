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

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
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
STANDIN = sim.ROOT / "benches" / "standin"

# loop timing: the integrating ring starts on a reference rising edge, its
# delayed edge meets the reference falling edge 1.5 periods later
T_RUN = 100e-9
RUN_TIME = 4e-6
SETTLED = 1e-6
PHASE_STEP = 2e-9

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


def gain_code(k_t, r_d, crossover=1.1e6, ratio=RATIO):
    """Pulse-width code that puts the loop crossover at crossover: the proportional
    path gives |L| = K_t k_s r_D / (N f_ref w) there, and k_s = (code+1)/8."""
    if k_t <= 0 or r_d <= 0:
        raise PresetError(f"no loop gain from K_t {k_t} and r_D {r_d}")
    k_s = ratio * F_REF * 2 * math.pi * crossover / (k_t * r_d)
    return min(7, max(0, round(8 * k_s - 1)))


def corner_presets(rundir, header, cells, log):
    """Block runs at the corner: integrator trim fit, line delay and share, band
    nearest N f_ref at mid-range, oscillator gain there, and the gain code."""
    prepared = (header, cells)

    def trim_and_line():
        fit = trim_fit.fit(trim_fit.Runner(rundir / "trim_fit", header, cells), F_REF, log=log)
        linedir = sim.prepare(rundir / "vcdl", header, cells)
        deck = sim.write_deck(linedir, VCDL.name, VCDL.read_text(),
                              dict(trim=fit["trim"], fine=fit["fine"]))
        line = sim.run(linedir, deck)
        for key in ("d_over_t", "r_d"):
            if key not in line:
                raise PresetError(f"vcdl bench printed no {key}, see {linedir}")
        return fit, line

    def band_and_gain():
        target = RATIO * F_REF
        band, mids = nearest_band(
            lambda b: osc_frequency(rundir / f"osc_band{b:02d}", prepared, b, MID, MID, target),
            target, first=4)
        high = osc_frequency(rundir / "osc_kt_high", prepared, band, MID + KT_SWING, MID, target)
        low = osc_frequency(rundir / "osc_kt_low", prepared, band, MID, MID + KT_SWING, target)
        return band, mids, high, low

    def filter_poles():
        filterdir = sim.prepare(rundir / "filter", header, cells)
        deck = sim.write_deck(filterdir, FILTER.name, FILTER.read_text())
        poles = sim.run(filterdir, deck)
        for key in ("pole1_mhz", "pole2_mhz", "h50_db", "delay_ns"):
            if key not in poles:
                raise PresetError(f"filter bench printed no {key}, see {filterdir}")
        return poles

    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(trim_and_line)
        second = pool.submit(band_and_gain)
        band, mids, high, low = second.result()
        poles = filter_poles()
        fit, line = first.result()

    vdd = sim.corner_vdd(rundir / "vcdl")
    offset = 2 * KT_SWING / vdd * T_REF
    k_t = (high - low) / offset
    code = gain_code(k_t, line["r_d"])
    figures = {
        "preset_trim": fit["trim"], "preset_fine": fit["fine"], "preset_frac": fit["frac"],
        "preset_error_ppm": fit["preset_error_ppm"], "fine_step_ppm": fit["fine_step_ppm"],
        "trim_fit_runs": fit["runs"],
        "d_over_t": line["d_over_t"], "r_d": line["r_d"],
        "preset_band": band, "band_mid_mhz": mids[band] / 1e6,
        "k_t_mhz_per_ns": k_t * 1e-15, "preset_code": code,
        "filter_pole1_mhz": poles["pole1_mhz"], "filter_pole2_mhz": poles["pole2_mhz"],
        "filter_h50_db": poles["h50_db"], "filter_delay_ns": poles["delay_ns"],
    }
    presets = {"ratio": RATIO, "band": band, "code": code, "trim": fit["trim"],
               "fine": fit["fine"], "frac": round(fit["frac"] * 2 ** FRAC_BITS)}
    return presets, figures, mids[band]


def build_logic(rundir):
    """Compile the integrator trim logic for d_cosim into the run folder."""
    image = Path(rundir) / "int_trim.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "int_trim", "-o", str(image),
                    str(sim.ROOT / "rtl" / "int_trim.sv")], check=True)
    return image


def swap_standins(cells_text, names):
    """Replace the named blocks of a cell netlist by their stand-ins (bring-up only)."""
    for name in names:
        pattern = re.compile(rf"^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n?", re.M | re.S | re.I)
        cells_text = pattern.sub("", cells_text)
        cells_text += "\n" + (STANDIN / f"{name}.sp").read_text()
    return cells_text


def loop_params(presets, div_latency_cycles, f_out):
    """Deck parameters for the sequence: the first divider edge is placed PHASE_STEP
    after the reference edge two periods after the ring start."""
    first_edge = T_RUN + 2 * T_REF
    t_div = first_edge + PHASE_STEP - div_latency_cycles / f_out
    params = dict(presets)
    params.update({
        "t_run": f"{T_RUN:.4g}",
        "t_div": f"{t_div:.6g}",
        "t_main": f"{T_RUN + T_REF / 2:.4g}",
        "t_pfd2": f"{T_RUN + 1.25 * T_REF:.4g}",
        "tstop": f"{T_RUN + RUN_TIME:.4g}",
    })
    return params


def figures_from_wave(path, vdd):
    wave = measure.read_wrdata(path, ["ref_p", "div", "clk_out", "idd"])
    half = vdd / 2
    ref_edges = measure.crossings(wave["time"], wave["ref_p"], half, rising=True)
    div_edges = measure.crossings(wave["time"], wave["div"], half, rising=True)
    out_edges = measure.crossings(wave["time"], wave["clk_out"], half, rising=True)
    stop = T_RUN + RUN_TIME
    start = stop - SETTLED
    times, errors = measure.phase_errors(ref_edges, div_edges, T_REF)
    lock = measure.lock_figures(ref_edges, times, errors, start, stop)
    figures = {
        "locked": lock["locked"],
        "static_phase_error_ps": abs(lock["mean_s"]) * 1e12,
        "phase_deviation_ps": lock["deviation_s"] * 1e12,
        "initial_phase_error_ps": errors[0] * 1e12 if errors.size else math.nan,
        "settling_us": (measure.settling_time(times, errors, lock["mean_s"]) - T_RUN) * 1e6,
        "spur_dbc": measure.spur_dbc(out_edges, F_REF, start, stop),
        "power_mw": measure.average_power(wave["time"], wave["idd"], vdd, start, stop) * 1e3,
        "f_out_mhz": (len(out_edges[(out_edges >= start) & (out_edges <= stop)]) - 1)
        / (out_edges[out_edges <= stop][-1] - out_edges[out_edges >= start][0]) / 1e6,
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(sim.HAND_CORNERS), help="run by hand at this corner")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--standin", default="", help="bring-up: blocks replaced by stand-ins")
    parser.add_argument("--preset", action="append", default=[], help="bring-up: NAME=VALUE deck parameter")
    parser.add_argument("--no-blocks", action="store_true", help="bring-up: skip the block runs, fixed presets")
    args = parser.parse_args(argv)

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
    before = trim_fit.cpu_seconds()
    if args.no_blocks:
        presets = {"ratio": RATIO, "band": 8, "code": 5, "trim": 128, "fine": 32, "frac": 0}
        figures, f_band = {}, RATIO * F_REF
    else:
        presets, figures, f_band = corner_presets(rundir, header, cells, log=lambda line: print(line, file=sys.stderr))
    figures["preset_cpu_s"] = trim_fit.cpu_seconds() - before
    div_latency = RATIO
    f_out = f_band

    loopdir = sim.prepare(rundir / "loop", header, cells)
    vdd = sim.corner_vdd(loopdir)
    build_logic(loopdir)
    params = loop_params(presets, div_latency, f_out)
    params.update(overrides)
    deck = sim.write_deck(loopdir, "loop.sp", DECK.read_text(), params)
    before = trim_fit.cpu_seconds()
    started = time.time()
    sim.run(loopdir, deck)
    cpu = trim_fit.cpu_seconds() - before
    figures.update(figures_from_wave(loopdir / "loop_wave.txt", vdd))
    figures["cpu_s"] = cpu
    figures["wall_s"] = time.time() - started
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
