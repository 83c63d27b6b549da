"""Pulse generator bench: width gain and offset of each channel, linear range, end time, reset-width pair and memory for every code."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402
from measure import MeasureError, crossings, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pulse_gen.sp"
SHORT_DECK = ROOT / "benches" / "pulse_gen_short.sp"
SIGNALS = ["v(up)", "v(dn)", "v(su)", "v(sd)", "v(sub)", "v(sdb)"]

# Train of the deck: one input a reference period, the 20 ns input takes two
T0 = 40e-9
TREF = 20e-9
SLOTS = list(range(18)) + [19]
NS = 1e-9
UP_WIDTHS = [w * NS for w in (1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1, 1.2, 1.4, 1.7, 2, 8, 0.3, 20, 0.3)]
DN_WIDTHS = [w * NS for w in (1, 0.15, 0.2, 0.25, 0.4, 0.3, 0.5, 0.6, 0.7, 0.8, 1, 1.2, 1.4, 1.7, 2, 8, 0.3, 20, 0.3)]
EQUAL = [i for i, (u, d) in enumerate(zip(UP_WIDTHS, DN_WIDTHS)) if u == d]
SWEEP = range(1, 15)
FIT = (0.19 * NS, 1.01 * NS)
FIT_OUT_MAX = 5.5 * NS
RESET = [1, 2, 3]
LONG = 15
CAPPED = [15, 17]
CAP_MARGIN = 0.3 * NS
AFTER_LONG = [16, 18]
LINEAR_TOLERANCE = 0.05
MARGIN = 0.5e-9

# Short train: a settling input and four measured ones a code over codes 0 to 7, then one long input
SHORT_TOPS = (1.0, 1.0, 0.94, 0.83, 0.73, 0.64, 0.565, 0.5)
SHORT_WIDTHS = [[round(0.2 + (top - 0.2) * i / 3, 3) * NS for i in range(4)] for top in SHORT_TOPS]
SHORT_SETTLE = 1 * NS
SHORT_LONG = 3 * NS
SHORT_GROUP = 5
SHORT_SLOTS = SHORT_GROUP * len(SHORT_TOPS) + 1

# The short train runs its inputs 19 ns apart, not a reference period. An
# output depends on the outputs before it, so closer inputs move the offsets,
# most at the high codes and at slow (code 7 by 19 ps at 18 ns). Each code
# steps 8 ns after the last input of the group before.
SHORT_TREF = 19e-9
SHORT_CODE_LEAD = 11e-9


def slot_windows():
    """Start and stop of the window in which each slot's pulses must lie."""
    starts = [T0 + s * TREF - 1e-9 for s in SLOTS]
    stops = starts[1:] + [starts[-1] + TREF]
    return list(zip(starts, stops))


def pulse_edges(time, value, level, windows=None):
    """Start and width of the single pulse that starts in each window, from level crossings."""
    windows = slot_windows() if windows is None else windows
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    starts, widths = [], []
    for index, (start, stop) in enumerate(windows):
        inside = rises[(rises >= start) & (rises < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} rising edges in slot {index}, expected one")
        after = falls[falls > inside[0]]
        if after.size == 0 or after[0] >= stop:
            raise MeasureError(f"pulse of slot {index} does not end within its slot")
        starts.append(inside[0])
        widths.append(after[0] - inside[0])
    return np.array(starts), np.array(widths)


def short_windows():
    starts = [T0 + s * SHORT_TREF - 1e-9 for s in range(SHORT_SLOTS)]
    return list(zip(starts, starts[1:] + [starts[-1] + SHORT_TREF]))


def short_figures(wave, vdd):
    """Gain and offset of each channel at every code, and the latest end, from the short train."""
    half = vdd / 2
    time = wave["time"]
    windows = short_windows()
    expected = np.array([w for widths in SHORT_WIDTHS for w in [SHORT_SETTLE] + widths] + [SHORT_LONG])
    edges = {}
    for name in ("v(up)", "v(dn)"):
        start, width = pulse_edges(time, wave[name], half, windows)
        if np.any(np.abs(width / expected - 1) > 0.05):
            raise MeasureError(f"{name} pulses do not follow the short train")
        edges[name] = (start, width)
    for name in ("v(su)", "v(sd)"):
        edges[name] = pulse_edges(time, wave[name], half, windows)

    result = {}
    ends = []
    for side, inp, out in (("up", "v(up)", "v(su)"), ("dn", "v(dn)", "v(sd)")):
        (in_start, in_width), (out_start, out_width) = edges[inp], edges[out]
        cap = out_width[-1]
        ends.append(out_start[-1] + out_width[-1] - in_start[-1])
        for code in range(len(SHORT_TOPS)):
            group = slice(SHORT_GROUP * code + 1, SHORT_GROUP * (code + 1))
            slope, offset = fit_line(in_width[group], out_width[group], cap)
            result[f"code{code}_ks_{side}"] = slope
            result[f"code{code}_offset_{side}_ps"] = 1e12 * offset
    for code in range(len(SHORT_TOPS)):
        result[f"code{code}_ks"] = (result[f"code{code}_ks_up"] + result[f"code{code}_ks_dn"]) / 2
    result["end_max_ns"] = 1e9 * max(ends)
    return result


def run_short(args):
    rundir = Path(args.dir) / "short"
    if args.corner:
        header = sim.hand_header(args.corner, args.vdd, args.temp, args.res, args.cap)
        sim.prepare(rundir, header, sim.hand_cells())
    else:
        sim.prepare(rundir)
    deck = sim.write_deck(rundir, SHORT_DECK.name, SHORT_DECK.read_text(),
                          {"tref": f"{SHORT_TREF / NS:g}n", "settle": f"{SHORT_CODE_LEAD / NS:g}n"})
    sim.run(rundir, deck)
    wave = read_wrdata(rundir / "pulse_gen.dat", SIGNALS[:4])
    return short_figures(wave, sim.corner_vdd(rundir))


def pulse_widths(time, value, level, periods=None):
    """Width of the single pulse in each slot of the train."""
    if periods is not None and periods != len(SLOTS):
        raise MeasureError(f"the train has {len(SLOTS)} slots, not {periods}")
    return pulse_edges(time, value, level)[1]


def fit_line(inputs, outputs, cap=np.inf):
    """Slope and offset of output against input over the fit range.

    Outputs above FIT_OUT_MAX or within CAP_MARGIN of the window's cap are
    left out, so the window does not bend the fit at the highest codes.
    """
    inputs, outputs = np.asarray(inputs), np.asarray(outputs)
    chosen = (inputs >= FIT[0]) & (inputs <= FIT[1]) & (outputs <= min(FIT_OUT_MAX, cap - CAP_MARGIN))
    if chosen.sum() < 3:
        raise MeasureError("fewer than three inputs in the fit range")
    slope, offset = np.polyfit(inputs[chosen], outputs[chosen], 1)
    if not slope > 0:
        raise MeasureError(f"output does not grow with input (slope {slope:.3g})")
    return slope, offset


def linear_range(inputs, outputs, slope, offset):
    """Largest output up to which every output from the fit range on lies within the tolerance of the fit."""
    order = [i for i in np.argsort(inputs) if inputs[i] >= FIT[0]]
    largest = None
    for i in order:
        expected = slope * inputs[i] + offset
        if abs(outputs[i] / expected - 1) > LINEAR_TOLERANCE:
            break
        largest = outputs[i]
    if largest is None:
        raise MeasureError("not even the shortest input is within the linear tolerance")
    return largest


def channel_figures(inp_start, inp_width, out_start, out_width):
    """Fit, linear range and end time of one channel."""
    sweep = list(SWEEP)
    cap = np.max(out_width[CAPPED])
    slope, offset = fit_line(inp_width[sweep], out_width[sweep], cap)
    linear = linear_range(inp_width[sweep], out_width[sweep], slope, offset)
    end = np.max(out_start + out_width - inp_start)
    return slope, offset, linear, end


def code_figures(wave, vdd):
    """Figures of one code from the waveforms of one run."""
    half = vdd / 2
    time = wave["time"]
    edges = {}
    for name, expected in (("v(up)", UP_WIDTHS), ("v(dn)", DN_WIDTHS)):
        start, width = pulse_edges(time, wave[name], half)
        if np.any(np.abs(width / np.array(expected) - 1) > 0.05):
            raise MeasureError(f"{name} pulses do not follow the train of the deck")
        edges[name] = (start, width)
    for name in ("v(su)", "v(sd)"):
        edges[name] = pulse_edges(time, wave[name], half)

    ks_up, offset_up, linear_up, end_up = channel_figures(*edges["v(up)"], *edges["v(su)"])
    ks_dn, offset_dn, linear_dn, end_dn = channel_figures(*edges["v(dn)"], *edges["v(sd)"])
    su, sd = edges["v(su)"][1], edges["v(sd)"][1]
    if not np.allclose(edges["v(up)"][1][RESET], edges["v(dn)"][1][RESET], rtol=0.05):
        raise MeasureError("the reset-width slots do not hold equal inputs")

    # memory: the same short input before and after the long ones
    memory = []
    for out, widths in ((su, UP_WIDTHS), (sd, DN_WIDTHS)):
        reference = [i for i in SWEEP if abs(widths[i] - widths[AFTER_LONG[0]]) < 1e-12]
        if len(reference) != 1:
            raise MeasureError("no unique short input to compare the outputs after the long ones with")
        memory += [out[i] - out[reference[0]] for i in AFTER_LONG]

    # su and sd held through the capped output of the 8 ns input and in the quiet time before it
    droop = []
    for name in ("v(su)", "v(sd)"):
        start, width = edges[name]
        busy = (time >= start[LONG] + MARGIN) & (time <= start[LONG] + width[LONG] - MARGIN)
        quiet = (time >= start[LONG - 1] + width[LONG - 1] + 2e-9) & (time <= T0 + LONG * TREF - 0.2e-9)
        if busy.sum() < 3 or quiet.sum() < 3:
            raise MeasureError("too few samples to judge the output levels")
        droop += [vdd - wave[name][busy].min(), wave[name][quiet].max()]

    return {
        "ks": (ks_up + ks_dn) / 2,
        "ks_up": ks_up,
        "ks_dn": ks_dn,
        "offset_up_ps": 1e12 * offset_up,
        "offset_dn_ps": 1e12 * offset_dn,
        "linear_ns": 1e9 * min(linear_up, linear_dn),
        "end_ns": 1e9 * max(end_up, end_dn),
        "reset_out_ps": 1e12 * max(np.max(su[RESET]), np.max(sd[RESET])),
        "reset_mismatch_ps": 1e12 * worst(su[RESET] - sd[RESET]),
        "memory_ps": 1e12 * worst(memory),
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


def summary(per_code):
    """Figures over the codes, from the figures of each code keyed by code."""
    if not per_code:
        raise MeasureError("no code was measured")
    codes = sorted(per_code)
    steps = [100 * (per_code[b]["ks"] / per_code[a]["ks"] - 1) for a, b in zip(codes, codes[1:]) if b == a + 1]
    result = {}
    if steps:
        result["ks_step_max_pct"] = max(steps)
        result["ks_step_min_pct"] = min(steps)
    mismatch = [100 * (per_code[c]["ks_up"] / per_code[c]["ks_dn"] - 1) for c in codes]
    result["channel_mismatch_max_pct"] = worst(mismatch)
    result["end_max_ns"] = max(per_code[c]["end_ns"] for c in codes)
    result["reset_out_max_ps"] = max(per_code[c]["reset_out_ps"] for c in codes)
    result["reset_mismatch_max_ps"] = worst(per_code[c]["reset_mismatch_ps"] for c in codes)
    result["linear_min_ns"] = min(per_code[c]["linear_ns"] for c in codes)
    result["memory_max_ps"] = worst(per_code[c]["memory_ps"] for c in codes)
    result["droop_max_mv"] = max(per_code[c]["droop_mv"] for c in codes)
    return result


def run_code(code, args):
    rundir = Path(args.dir) / f"code{code}"
    if args.corner:
        header = sim.hand_header(args.corner, args.vdd, args.temp, args.res, args.cap)
        sim.prepare(rundir, header, sim.hand_cells())
    else:
        sim.prepare(rundir)
    deck = sim.write_deck(rundir, DECK.name, DECK.read_text(), {"code": code})
    values = sim.run(rundir, deck)
    wave = read_wrdata(rundir / "pulse_gen.dat", SIGNALS)
    figures = code_figures(wave, sim.corner_vdd(rundir))
    for name in ("idd_avg", "idd_idle"):
        if name not in values:
            raise MeasureError(f"the deck printed no {name}")
        figures[f"{name}_ua"] = -1e6 * values[name]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(sim.HAND_CORNERS), help="corner for a run by hand")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res", choices=sim.PASSIVE_CORNERS, help="rppd corner in place of the corner's own")
    parser.add_argument("--cap", choices=sim.PASSIVE_CORNERS, help="cmim corner in place of the corner's own")
    parser.add_argument("--codes", default="0,1,2,3,4,5,6,7")
    parser.add_argument("--jobs", type=int, default=2, help="decks run at the same time")
    parser.add_argument("--dir", default="build/hand/pulse_gen")
    parser.add_argument("--short", action="store_true",
                        help="every code in one short run: gains, offsets and the latest end only")
    args = parser.parse_args(argv)

    if args.short:
        try:
            figures = run_short(args)
        except (MeasureError, sim.SimError) as error:
            print(f"short run failed: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
        return 0

    codes = [int(c) for c in args.codes.split(",")]

    # A code that cannot be measured is reported and fails the run, after the others are printed.
    def attempt(code):
        try:
            return run_code(code, args), None
        except (MeasureError, sim.SimError) as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(attempt, codes))
    per_code = {code: figures for code, (figures, _) in zip(codes, results) if figures}
    failed = {code: error for code, (_, error) in zip(codes, results) if error}

    for code in codes:
        for name, value in per_code.get(code, {}).items():
            print(f"code{code}_{name} = {value:.4g}")
    if per_code:
        for name, value in summary(per_code).items():
            print(f"{name} = {value:.4g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {cpu:.1f}")
    for code, error in failed.items():
        print(f"code {code} failed: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
