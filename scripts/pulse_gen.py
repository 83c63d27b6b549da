"""Pulse generator bench: width scaling, offsets, memory and droop for every code."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402
from measure import MeasureError, crossings, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pulse_gen.sp"
SIGNALS = ["v(up)", "v(dn)", "v(su)", "v(sd)", "v(sub)", "v(sdb)"]

# Train of the deck: one pulse on up and dn every reference period
T0 = 40e-9
TREF = 20e-9
UP_WIDTHS = [1e-9, 0.1e-9, 0.25e-9, 0.5e-9, 1e-9, 2e-9, 4e-9, 8e-9, 0.25e-9, 0.3e-9, 0.2e-9]
DN_WIDTHS = [1e-9, 0.1e-9, 0.25e-9, 0.5e-9, 1e-9, 2e-9, 4e-9, 8e-9, 0.25e-9, 0.2e-9, 0.3e-9]
REFERENCE = 1
SLOPE = [2, 3, 4, 5, 6, 7]
EQUAL = [1, 2, 3, 4, 5, 6, 7, 8]
SHORT, AFTER_LONG, LONG = 2, 8, 7
DIFFERENCE = [9, 10]
MARGIN = 0.5e-9


def pulse_edges(time, value, level, periods, t0=T0, tref=TREF):
    """Start and width of the single pulse that starts in each period, from level crossings."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    starts, widths = [], []
    for index in range(periods):
        start = t0 + index * tref - 1e-9
        stop = start + tref
        inside = rises[(rises >= start) & (rises < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} rising edges in period {index}, expected one")
        after = falls[falls > inside[0]]
        if after.size == 0 or after[0] >= stop:
            raise MeasureError(f"pulse of period {index} does not end within its period")
        starts.append(inside[0])
        widths.append(after[0] - inside[0])
    return np.array(starts), np.array(widths)


def pulse_widths(time, value, level, periods, t0=T0, tref=TREF):
    """Width of the single pulse that starts in each period."""
    return pulse_edges(time, value, level, periods, t0, tref)[1]


def code_figures(wave, code, vdd):
    """Figures of one code from the waveforms of one run."""
    k = (code + 1) / 8
    half = vdd / 2
    periods = len(UP_WIDTHS)
    time = wave["time"]
    up = pulse_widths(time, wave["v(up)"], half, periods)
    dn = pulse_widths(time, wave["v(dn)"], half, periods)
    for measured, expected in ((up, UP_WIDTHS), (dn, DN_WIDTHS)):
        if np.any(np.abs(measured / np.array(expected) - 1) > 0.05):
            raise MeasureError("input pulses do not follow the train of the deck")
    su_start, su = pulse_edges(time, wave["v(su)"], half, periods)
    sd_start, sd = pulse_edges(time, wave["v(sd)"], half, periods)

    # slope of each channel from the shortest pulse
    slopes = []
    for out, inp in ((su, up), (sd, dn)):
        for i in SLOPE:
            slope = (out[i] - out[REFERENCE]) / (inp[i] - inp[REFERENCE])
            slopes.append(100 * (slope / k - 1))
    offset_up = su[REFERENCE] - k * up[REFERENCE]
    offset_dn = sd[REFERENCE] - k * dn[REFERENCE]
    mismatch = [(su[i] - k * up[i]) - (sd[i] - k * dn[i]) for i in EQUAL]
    differences = [100 * ((su[i] - sd[i]) / (k * (up[i] - dn[i])) - 1) for i in DIFFERENCE]
    memory = [100 * (out[AFTER_LONG] / out[SHORT] - 1) for out in (su, sd)]

    # levels held through the long pulse and in the quiet time before it
    droop = []
    for high, low, start, width in (("v(su)", "v(sub)", su_start, su), ("v(sd)", "v(sdb)", sd_start, sd)):
        busy = (time >= start[LONG] + MARGIN) & (time <= start[LONG] + width[LONG] - MARGIN)
        before = LONG - 1
        quiet = (time >= start[before] + width[before] + 2e-9) & (time <= T0 + LONG * TREF - 0.2e-9)
        if busy.sum() < 3 or quiet.sum() < 3:
            raise MeasureError("too few samples to judge the output levels")
        droop += [vdd - wave[high][busy].min(), wave[low][busy].max(),
                  wave[high][quiet].max(), vdd - wave[low][quiet].min()]

    return {
        "slope_err_pct": worst(slopes),
        "offset_up_ps": 1e12 * offset_up,
        "offset_dn_ps": 1e12 * offset_dn,
        "offset_mismatch_ps": 1e12 * worst(mismatch),
        "diff_err_pct": worst(differences),
        "memory_pct": worst(memory),
        "droop_mv": 1e3 * max(droop),
    }


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    if not all(np.isfinite(values)):
        raise MeasureError("a figure is not finite")
    return max(values, key=abs)


def combine(per_code):
    """Worst of every figure over the codes."""
    if not per_code:
        raise MeasureError("no code was measured")
    names = per_code[0].keys()
    return {name: worst(figures[name] for figures in per_code) for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(sim.HAND_CORNERS), help="corner for a run by hand")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--codes", default="0,1,2,3,4,5,6,7")
    parser.add_argument("--dir", default="build/hand/pulse_gen")
    args = parser.parse_args(argv)

    per_code = []
    for code in (int(c) for c in args.codes.split(",")):
        rundir = Path(args.dir) / f"code{code}"
        if args.corner:
            sim.prepare(rundir, sim.hand_header(args.corner, args.vdd, args.temp), sim.hand_cells())
        else:
            sim.prepare(rundir)
        deck = sim.write_deck(rundir, DECK.name, DECK.read_text(), {"code": code})
        sim.run(rundir, deck)
        wave = read_wrdata(rundir / "pulse_gen.dat", SIGNALS)
        figures = code_figures(wave, code, sim.corner_vdd(rundir))
        for name, value in figures.items():
            print(f"code{code}_{name} = {value:.4g}")
        per_code.append(figures)

    for name, value in combine(per_code).items():
        print(f"{name} = {value:.4g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
