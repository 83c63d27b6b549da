#!/usr/bin/env python3
"""Drift of both rings at fixed codes from -40 to 125 C at one process corner."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

COLD = -40.0
HOT = 125.0

# Fixed codes: integrating ring at mid trim, main ring at band 8, mid control
# and mid centering code. Short runs, the drift is percent-sized.
RINGS = {
    "int_ring": ("int_ring.sp", dict(trim=128, fine=32, steps=100, skip=2, cycles=10, slack=1.8)),
    "main_ring": ("osc.sp", dict(band=8, vinp=0.012, vinn=0.012, center_a=1024, fest="3.5e8")),
}

TEMP_LINE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.M | re.I)


class DriftError(ValueError):
    pass


def corner_temp(header_text):
    """Temperature of the corner header's single .temp line."""
    found = TEMP_LINE.findall(header_text)
    if len(found) != 1:
        raise DriftError(f"corner header needs exactly one .temp line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise DriftError(f"garbled .temp value {found[0]!r}") from None


def with_temp(header_text, temp):
    corner_temp(header_text)
    return TEMP_LINE.sub(f".temp {temp:g}", header_text)


def frequency(values, what):
    value = values.get("f_mhz") if values else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DriftError(f"{what}: no f_mhz measured")
    if not math.isfinite(value) or value <= 0:
        raise DriftError(f"{what}: bad f_mhz {value!r}")
    return float(value)


def worst(changes):
    """The change of largest magnitude, sign kept (the first one on a tie)."""
    return max(changes, key=abs)


def figures(freqs, t_corner):
    """Figures from {ring: {temperature: MHz}} measured at COLD, t_corner and HOT."""
    result = {}
    drifts = []
    for ring in RINGS:
        per_temp = freqs.get(ring)
        if not per_temp:
            raise DriftError(f"{ring}: no frequencies")
        for temp in (COLD, t_corner, HOT):
            if temp not in per_temp:
                raise DriftError(f"{ring}: no frequency at {temp:g} C")
            frequency({"f_mhz": per_temp[temp]}, f"{ring} at {temp:g} C")
        base = per_temp[t_corner]
        result[f"{ring}_cold_mhz"] = per_temp[COLD]
        result[f"{ring}_corner_mhz"] = base
        result[f"{ring}_hot_mhz"] = per_temp[HOT]
        drift = worst([(per_temp[temp] / base - 1) * 100 for temp in (COLD, HOT)])
        result[f"{ring}_drift_pct"] = drift
        drifts.append(drift)
    result["drift_pct"] = worst(drifts)
    return result


def run_deck(deck, header_text, cells_text, rundir, params):
    """Run one bench deck at a corner and return its printed values."""
    sim.prepare(rundir, header_text, cells_text)
    text = (sim.ROOT / "benches" / deck).read_text()
    path = sim.write_deck(rundir, deck, text, params)
    return sim.run(rundir, path)


def drift(header_text, cells_text, rundir, runner=run_deck):
    """Run both rings at the corner's temperature, -40 and 125 C, and return the figures.

    Keys: {ring}_cold_mhz, {ring}_corner_mhz, {ring}_hot_mhz and {ring}_drift_pct
    for int_ring and main_ring, and drift_pct, the largest magnitude of
    f(T)/f(T_corner) - 1 over both rings and both ends in percent, sign kept.
    """
    t_corner = corner_temp(header_text)
    freqs = {}
    for ring, (deck, params) in RINGS.items():
        freqs[ring] = {}
        for temp in dict.fromkeys((t_corner, COLD, HOT)):
            folder = Path(rundir) / f"{ring}_{temp:g}C"
            values = runner(deck, with_temp(header_text, temp), cells_text, folder, dict(params))
            freqs[ring][temp] = frequency(values, f"{ring} at {temp:g} C")
    return figures(freqs, t_corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(sim.HAND_CORNERS), help="corner for a run by hand")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--dir", help="run folder")
    args = parser.parse_args(argv)

    if args.corner:
        header = sim.hand_header(args.corner, args.vdd)
        cells = sim.hand_cells()
        rundir = Path(args.dir or f"build/hand/drift_{args.corner}")
    else:
        header_path = os.environ.get("SIGNOFF_HEADER")
        netlist_path = os.environ.get("SIGNOFF_NETLIST")
        if not header_path or not netlist_path:
            raise SystemExit("give --corner (and --dir) or run under signoff")
        header = Path(header_path).read_text()
        cells = Path(netlist_path).read_text()
        rundir = Path(args.dir or Path(os.environ.get("SIGNOFF_DIR", "build")) / "drift")

    try:
        result = drift(header, cells, rundir)
    except (sim.SimError, DriftError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
