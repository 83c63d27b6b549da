#!/usr/bin/env python3
"""Buffer bench: output duty cycle with the main ring driving the buffer at 0.3 and 0.6 GHz."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import osc  # noqa: E402
import sim  # noqa: E402
import trim_fit  # noqa: E402

DECK = sim.ROOT / "benches" / "buffer.sp"
CELLS = ["bias", "v2i", "main_ring", "out_buffer", "divider"]
TARGETS = (0.3e9, 0.6e9)
MID = osc.MID
CONTROL_END = 0.43

# Cycles measured once the ring has settled after its start. From 10 ns
# after en the duty reads within 0.1 % of what it reads 15 ns after en at tt,
# and two cycles differ by less than 0.1 %.
NCYC = 2
T_EN = 0.5e-9
T_SETTLE = 10e-9
T_SETTLED = T_EN + T_SETTLE

# Share of fest that a run is sized for, before and after the first run
# has scaled the guesses, and the longer runs after a short one
SLACK_GUESS = 0.8
SLACK_SCALED = 0.95
RETRIES = 2

# A band within half the largest band step (8 %) of the target is taken as it is.
CLOSE = 0.04

# Band frequencies at mid-range control, for first guesses and run lengths. The
# step between the bands near 0.3 and 0.6 GHz is 7.2 % at tt (7.7 % at slow,
# 6.9 % at fast), and the mismatch samples all run at tt. With the osc bench's
# 7.6 % the guess for 0.6 GHz lands half a band off and costs a run.
BAND0_HZ = 780e6
BAND_STEP = 1.073


class BufferError(RuntimeError):
    pass


class ShortRunError(BufferError):
    pass


def mismatch_header(corner, seed):
    """Corner header of a run by hand with the kit's mismatch sections and a fixed seed."""
    header = sim.hand_header(corner)
    for kind in ("MOSlv", "RES", "CAP"):
        lines = header.splitlines()
        for index, line in enumerate(lines):
            if f"corner{kind}.lib" in line:
                lines[index] = line + "_mismatch"
        header = "\n".join(lines) + "\n"
    return header + f".option seed={seed}\n"


def cycle_figures(path, vdd, settled=T_SETTLED):
    """Frequency and duty of each measured cycle of clk_out after the time settled."""
    wave = measure.read_wrdata(path, ["clk_out"])
    rises = measure.crossings(wave["time"], wave["clk_out"], vdd / 2, rising=True)
    falls = measure.crossings(wave["time"], wave["clk_out"], vdd / 2, rising=False)
    rises = rises[rises > settled]
    if rises.size < NCYC + 1:
        raise ShortRunError(f"{rises.size} rising edges of clk_out after {settled} s in {path}, {NCYC + 1} needed")
    rises = rises[:NCYC + 1]
    duties = measure.duty_cycles(rises, falls)
    return {"f_hz": NCYC / (rises[-1] - rises[0]), "duties": duties}


def pick_band(frequency, target, first, step=BAND_STEP):
    """Band whose mid-range frequency is within CLOSE of target, or else the
    nearest one, given frequency(band).

    Frequencies fall with the band code. A few jumps by the expected band step
    come first, then single steps until the target lies between two bands."""
    seen = {}

    def at(band):
        if band not in seen:
            seen[band] = frequency(band)
        return seen[band]

    def close(band):
        return abs(math.log(at(band) / target)) <= math.log(1 + CLOSE)

    band = min(max(first, 0), osc.BANDS - 1)
    for _ in range(3):
        if close(band):
            return band
        jump = round(math.log(at(band) / target) / math.log(step))
        following = min(max(band + jump, 0), osc.BANDS - 1)
        if following == band or following in seen:
            break
        band = following

    # walk to the pair of bands around the target
    while not close(band):
        neighbour = band + 1 if at(band) > target else band - 1
        if not 0 <= neighbour < osc.BANDS:
            break
        if (at(neighbour) > target) != (at(band) > target):
            return min((band, neighbour), key=lambda b: abs(math.log(at(b) / target)))
        band = neighbour
    return band


def first_band(target, scale=1.0):
    return round(math.log(scale * BAND0_HZ / target) / math.log(BAND_STEP))


def control_inputs(x):
    """V-to-I inputs for a control position x from -1 (slowest) to 1 (fastest),
    the ends being those of the osc bench."""
    x = min(max(x, -1.0), 1.0)
    swing = CONTROL_END - MID[0]
    return MID[0] + swing * max(x, 0.0), MID[1] + swing * max(-x, 0.0)


def tuned_control(frequency, target):
    """Control position that puts target between mid-range and the nearer end,
    interpolated in log frequency, given frequency(x)."""
    mid = frequency(0.0)
    end = -1.0 if mid > target else 1.0
    at_end = frequency(end)
    if (at_end > target) == (mid > target):
        return end
    return end * math.log(target / mid) / math.log(at_end / mid)


def duty_figures(results):
    """Worst duty over every measured cycle at every frequency, in percent."""
    if not results:
        raise BufferError("no frequency was measured")
    duties = []
    for target, result in results.items():
        if len(result["duties"]) == 0:
            raise BufferError(f"no whole cycle at {target / 1e9:g} GHz")
        duties.extend(result["duties"])
    return 100 * min(duties), 100 * max(duties)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(sim.HAND_CORNERS), help="run by hand at this corner")
    parser.add_argument("--seed", type=int, help="by hand: one mismatch sample with this seed")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    rundir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/hand/buffer")
    if args.corner:
        header = mismatch_header(args.corner, args.seed) if args.seed else sim.hand_header(args.corner)
        cells = sim.hand_cells(CELLS)
    else:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    before = trim_fit.cpu_seconds()
    results, bands, controls, runs = {}, {}, {}, {}
    scale = [1.0]

    def run_point(band, x):
        if (band, x) in runs:
            return runs[(band, x)]["f_hz"]
        nominal = BAND0_HZ / BAND_STEP ** band
        vinp, vinn = control_inputs(x)
        slack = SLACK_SCALED if runs and x == 0.0 else SLACK_GUESS
        for attempt in range(RETRIES + 1):
            folder = sim.prepare(rundir / f"run{len(runs):02d}_band{band:02d}_{attempt}", header, cells)
            params = dict(band=band, vinp=f"{vinp:.5g}", vinn=f"{vinn:.5g}", fest=f"{scale[0] * nominal:.4g}",
                          slack=slack, ncyc=NCYC, t_en=T_EN, tsettle=T_SETTLE)
            sim.run(folder, sim.write_deck(folder, DECK.name, DECK.read_text(), params))
            try:
                runs[(band, x)] = cycle_figures(folder / "buffer_wave.txt", sim.corner_vdd(folder))
                break
            except ShortRunError:
                if attempt == RETRIES:
                    raise
                slack /= 2
        if x == 0.0:
            scale[0] = runs[(band, x)]["f_hz"] / nominal
        return runs[(band, x)]["f_hz"]

    # nearest band at mid-range, then the control where no band comes close
    for target in TARGETS:
        band = pick_band(lambda b: run_point(b, 0.0), target, first_band(target, scale[0]))
        x = 0.0
        if abs(math.log(run_point(band, 0.0) / target)) > math.log(1 + CLOSE):
            x = tuned_control(lambda position: run_point(band, position), target)
            run_point(band, x)
        bands[target], controls[target] = band, x
        results[target] = runs[(band, x)]

    duty_min, duty_max = duty_figures(results)
    figures = {"duty_min_pct": duty_min, "duty_max_pct": duty_max}
    for target in TARGETS:
        name = f"{target / 1e6:.0f}"
        figures[f"band_{name}"] = bands[target]
        figures[f"control_{name}"] = controls[target]
        figures[f"f_{name}_mhz"] = results[target]["f_hz"] / 1e6
        figures[f"duty_{name}_pct"] = 100 * float(sum(results[target]["duties"]) / len(results[target]["duties"]))
    figures["runs"] = len(runs)
    figures["cpu_s"] = trim_fit.cpu_seconds() - before
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
