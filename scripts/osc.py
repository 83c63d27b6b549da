#!/usr/bin/env python3
"""Tuning range of the main ring: every band at both control ends and mid-range."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

DECK = sim.ROOT / "benches" / "osc.sp"
CELLS = ["bias", "v2i", "main_ring", "out_buffer"]
BANDS = 16

# v2i inputs (vinp, vinn) at mid-range, the deck adds both ends with ends=1
MID = (0.012, 0.012)

# Reference range of DR-8, for the spread the bands can absorb
REF_LOW_GHZ = 0.27
REF_HIGH_GHZ = 0.66

# Rough mid-range frequency of band 0 and the band step, for run lengths only
EST_BAND0_HZ = 830e6
EST_STEP = 1.076
RETRIES = 2


class FigureError(ValueError):
    pass


def _check(bands):
    """Return bands as a list of float (low, mid, high) triples, or raise."""
    if bands is None or len(bands) != BANDS:
        raise FigureError(f"expected {BANDS} bands, got {0 if bands is None else len(bands)}")
    checked = []
    for index, band in enumerate(bands):
        if band is None or len(band) != 3:
            raise FigureError(f"band {index}: expected (low, mid, high)")
        values = []
        for value in band:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise FigureError(f"band {index}: non-numeric value {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise FigureError(f"band {index}: bad frequency {value!r}")
            values.append(float(value))
        low, mid, high = values
        if not low < mid < high:
            raise FigureError(f"band {index}: low, mid, high out of order ({low}, {mid}, {high})")
        checked.append(tuple(values))
    return checked


def band_order(bands):
    """Band indices from the slowest to the fastest by mid-range frequency."""
    return sorted(range(len(bands)), key=lambda index: bands[index][1])


def overlap_pct(lower, upper):
    """Overlap of a band with the next faster one, as a share of the faster band's low end."""
    return (lower[2] - upper[0]) / upper[0] * 100


def figures(bands):
    """Figures of the tuning range from per-band (low, mid, high) frequencies in Hz."""
    bands = _check(bands)
    order = band_order(bands)
    result = {}

    f_low = min(band[0] for band in bands)
    f_high = max(band[2] for band in bands)
    result["f_low_ghz"] = f_low / 1e9
    result["f_high_ghz"] = f_high / 1e9

    overlaps = [overlap_pct(bands[a], bands[b]) for a, b in zip(order, order[1:])]
    result["band_overlap_pct"] = min(overlaps)

    for index, (low, mid, high) in enumerate(bands):
        result[f"band_{index}_low_mhz"] = low / 1e6
        result[f"band_{index}_mid_mhz"] = mid / 1e6
        result[f"band_{index}_high_mhz"] = high / 1e6
        result[f"band_{index}_span"] = high / low

    # band K over band K+1, above 1 while a higher code is slower
    steps = []
    for index in range(BANDS - 1):
        ratio = bands[index][1] / bands[index + 1][1]
        result[f"step_{index}_ratio"] = ratio
        steps.append(max(ratio, 1 / ratio))
    result["step_max_pct"] = (max(steps) - 1) * 100

    centre = math.sqrt(f_low * f_high)
    result["centre_ghz"] = centre / 1e9
    result["spread_allowed"] = (f_high / f_low) / (REF_HIGH_GHZ / REF_LOW_GHZ)
    return result


def estimate_hz(band):
    """Rough mid-range frequency of a band, only used to size its time step and run."""
    return EST_BAND0_HZ * EST_STEP ** (-band)


def run_band(base, band, prepared):
    """Mid-range and both ends of one band in one ngspice run, in Hz, and the mid-range current."""
    rundir = Path(base) / f"band{band:02d}"
    sim.prepare(rundir, *prepared)
    fest = estimate_hz(band)
    for _ in range(RETRIES + 1):
        params = dict(band=band, vinp=MID[0], vinn=MID[1], ends=1, fest=f"{fest:.4g}")
        deck = sim.write_deck(rundir, DECK.name, DECK.read_text(), params)
        values = sim.run(rundir, deck)
        names = ("f_low_mhz", "f_mhz", "f_high_mhz")
        if all(name in values for name in names) and "i_ma" in values:
            return band, tuple(values[name] * 1e6 for name in names), values["i_ma"]
        # A run too short for the cycles it counts: the guess was too high, so retry longer
        fest /= 2
    raise sim.SimError(f"band {band}: no oscillation measured, see {rundir}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(sim.HAND_CORNERS), help="corner for a run by hand")
    parser.add_argument("--dir", help="run folder")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("OSC_JOBS", "2")))
    args = parser.parse_args(argv)

    base = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/osc")
    if args.corner:
        prepared = (sim.hand_header(args.corner), sim.hand_cells(CELLS))
    else:
        prepared = (None, None)

    freqs = {}
    currents = {}
    try:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            runs = [pool.submit(run_band, base, band, prepared) for band in range(BANDS)]
            for future in runs:
                band, triple, current = future.result()
                freqs[band] = triple
                currents[band] = current
        result = figures([freqs[band] for band in range(BANDS)])
    except (sim.SimError, FigureError, KeyError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1

    for band in range(BANDS):
        result[f"band_{band}_mid_ma"] = currents[band]
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
