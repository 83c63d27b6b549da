"""README plots: the lock transient of a loop run and the tuning curves of all bands."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import osc  # noqa: E402
import sim  # noqa: E402

DOC = sim.ROOT / "doc"

# differential v2i input from one control end to the other
CONTROL = np.linspace(-0.42, 0.42, 7)


def lock_plot(wave_path, out_path, title):
    wave = measure.read_wrdata(wave_path, ["ref_p", "div", "xdut.vf_p", "xdut.vf_n"])
    time = wave["time"]
    ref = measure.crossings(time, wave["ref_p"], 0.6)
    div = measure.crossings(time, wave["div"], 0.6)
    edges, errors = measure.phase_errors(ref, div, loop.T_REF)
    control = wave["xdut.vf_p"] - wave["xdut.vf_n"]

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    top.plot(edges * 1e6, errors * 1e9, ".-", markersize=2, linewidth=0.8)
    top.set_ylabel("phase error (ns)")
    top.grid(True, alpha=0.3)
    top.set_title(title, fontsize=9)
    bottom.plot(time * 1e6, control * 1e3, linewidth=0.6)
    bottom.set_ylabel("vf_p - vf_n (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out_path, dpi=90)


def tuning_sweep(corner, rundir, jobs):
    prepared = (sim.hand_header(corner), sim.hand_cells(osc.CELLS))

    def one(band, control):
        vinp = osc.MID[0] + max(control, 0.0)
        vinn = osc.MID[1] + max(-control, 0.0)
        path = Path(rundir) / f"band{band:02d}_{control:+.2f}"
        return band, control, loop.osc_frequency(path, prepared, band, vinp, vinn, osc.estimate_hz(band))

    curves = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for band, control, f in pool.map(lambda args: one(*args),
                                         [(b, c) for b in range(osc.BANDS) for c in CONTROL]):
            curves.setdefault(band, []).append((control, f))
    return curves


def tuning_plot(curves, out_path, title):
    fig, axis = plt.subplots(figsize=(6.4, 4.4))
    for band in sorted(curves):
        points = sorted(curves[band])
        axis.plot([c for c, _ in points], [f / 1e9 for _, f in points], ".-", linewidth=0.8,
                  markersize=3, label=str(band))
    axis.axhspan(0.3, 0.6, color="0.9", zorder=0)
    axis.set_xlabel("v2i differential input (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    fig.tight_layout()
    fig.savefig(out_path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop-wave", help="loop_wave.txt of a loop run")
    parser.add_argument("--loop-title", default="loop bench, schematic, tt")
    parser.add_argument("--tuning", action="store_true", help="run the tuning sweep at tt and plot it")
    parser.add_argument("--dir", default="build/plots")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    if args.loop_wave:
        lock_plot(args.loop_wave, DOC / "lock_transient.png", args.loop_title)
    if args.tuning:
        curves = tuning_sweep("tt", args.dir, args.jobs)
        tuning_plot(curves, DOC / "tuning_curves.png", "osc deck, schematic, tt, every band")
    return 0


if __name__ == "__main__":
    sys.exit(main())
