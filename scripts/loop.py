"""Loop bench: block runs for the presets, then the whole transistor loop at N = 12."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
RATIO = 12
DECK = sim.ROOT / "benches" / "loop.sp"
STANDIN = sim.ROOT / "benches" / "standin"

# loop timing: the integrating ring starts on a reference rising edge, its
# delayed edge meets the reference falling edge 1.5 periods later
T_RUN = 100e-9
RUN_TIME = 4e-6
SETTLED = 1e-6
PHASE_STEP = 2e-9

BLOCKS = ["bias", "ref_buffer", "pfd", "pulse_gen", "int_ring", "vcdl", "ripple_filter",
          "v2i", "main_ring", "out_buffer", "divider"]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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
    return figures, (times, errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(sim.HAND_CORNERS), help="run by hand at this corner")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--standin", default="", help="bring-up: blocks replaced by stand-ins")
    parser.add_argument("--preset", action="append", default=[], help="bring-up: NAME=VALUE preset")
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

    presets = {"ratio": RATIO, "band": 8, "code": 5, "trim": 128, "fine": 32, "frac": 0}
    for item in args.preset:
        key, value = item.split("=", 1)
        presets[key] = value
    div_latency = RATIO
    f_out = RATIO * F_REF

    loopdir = sim.prepare(rundir / "loop", header, cells)
    vdd = sim.corner_vdd(loopdir)
    build_logic(loopdir)
    deck = sim.write_deck(loopdir, "loop.sp", DECK.read_text(), loop_params(presets, div_latency, f_out))
    before = cpu_seconds()
    started = time.time()
    sim.run(loopdir, deck)
    cpu = cpu_seconds() - before
    figures, _ = figures_from_wave(loopdir / "loop_wave.txt", vdd)
    figures["cpu_s"] = cpu
    figures["wall_s"] = time.time() - started
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
