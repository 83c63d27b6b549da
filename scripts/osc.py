#!/usr/bin/env python3
"""Main ring with V-to-I and centering DAC: tuning range, oscillator gain, DAC steps."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import drift  # noqa: E402
import sim  # noqa: E402

DECK = sim.ROOT / "benches" / "osc.sp"
BANDS_DECK = sim.ROOT / "benches" / "osc_bands.sp"
DAC_DECK = sim.ROOT / "benches" / "v2i.sp"
CELLS = ["bias", "v2i", "main_ring", "out_buffer", "int_ring"]
BANDS = 16

# v2i inputs (vinp, vinn) at zero PFD2 offset, a reset-width pulse each
MID = (0.012, 0.012)

# Centering code and PFD2 offset
CODE_MID = 1024
CODE_MAX = 2047
OFFSET_END = 7e-9
REF_PERIOD = 20e-9

# (code, offset) of each point. A band's range is what the centering code and
# the V-to-I reach together, so its ends take both at their ends.
BAND_POINTS = [(CODE_MID, 0.0), (0, -OFFSET_END), (CODE_MAX, OFFSET_END)]
FINE_POINTS = [(CODE_MID, 0.0), (CODE_MID, -OFFSET_END), (CODE_MID, OFFSET_END)]
CODE_POINTS = [(0, 0.0), (CODE_MAX, 0.0)]

# Sweep steps per centering code in the DAC run. A whole-code step lets the DC
# solution miss at single codes by up to 0.3 LSB.
DAC_SPLIT = 2

# Settling after en, in the deck's own units. The fine span is only about
# +-1.2 %, while the V-to-I's reference and cascode nodes move the frequency by
# 0.4 to 0.7 % over the first 15 ns after the ring starts, so the gain points
# wait 60 ns (within 0.1 % of a 150 ns wait at tt and ff 125 C).
SETTLE_BAND = "15n"
SETTLE_GAIN = "60n"

# Cycles counted at each point of the tuning runs, a fifth less run after
# the settling than the deck's four. The gain points keep four, because their
# fine span of about 1 % moves by 0.7 % of itself with two.
COUNT_CYCLES = 3

# Oscillator gain is taken at the band nearest each ratio's output at mid code
GAIN_TARGETS = {"n6": 300e6, "n12": 600e6}
POWER_TARGET_HZ = 600e6

# Reference range of DR-8, for the spread the bands can absorb
REF_LOW_GHZ = 0.27
REF_HIGH_GHZ = 0.66

# Rough frequencies, for run lengths only: band 0 at mid code, the band step,
# and each point over its band's mid, a little low so that the run is long enough
EST_BAND0_HZ = 830e6
EST_STEP = 1.076
EST_POINT = {(CODE_MID, 0.0): 0.9, (0, -OFFSET_END): 0.6, (CODE_MAX, OFFSET_END): 1.15,
             (CODE_MID, -OFFSET_END): 0.88, (CODE_MID, OFFSET_END): 0.9,
             (0, 0.0): 0.65, (CODE_MAX, 0.0): 1.1}
RETRIES = 2
SLOTS = "abcd"


class FigureError(ValueError):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{what}: non-numeric value {value!r}")
    if not math.isfinite(value):
        raise FigureError(f"{what}: bad value {value!r}")
    return float(value)


def _frequency(value, what):
    value = _number(value, what)
    if value <= 0:
        raise FigureError(f"{what}: bad frequency {value!r}")
    return value


def _check(bands):
    """Return bands as a list of float (low, mid, high) triples, or raise."""
    if bands is None or len(bands) != BANDS:
        raise FigureError(f"expected {BANDS} bands, got {0 if bands is None else len(bands)}")
    checked = []
    for index, band in enumerate(bands):
        if band is None or len(band) != 3:
            raise FigureError(f"band {index}: expected (low, mid, high)")
        low, mid, high = (_frequency(value, f"band {index}") for value in band)
        if not low < mid < high:
            raise FigureError(f"band {index}: low, mid, high out of order ({low}, {mid}, {high})")
        checked.append((low, mid, high))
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


def nearest_band(mids, target):
    """Band whose mid frequency is nearest target in ratio; mids maps band to Hz."""
    if not mids:
        raise FigureError("no bands to choose from")
    return min(mids, key=lambda band: abs(math.log(_frequency(mids[band], f"band {band}") / target)))


def gain_figures(mid, low, high, code_low, code_high, offset=OFFSET_END):
    """Oscillator gain over +-offset of PFD2 at mid code, and the centering span at
    zero offset, from frequencies in Hz. K_t is the chord over the whole offset."""
    mid = _frequency(mid, "mid")
    low, high = _frequency(low, "offset low"), _frequency(high, "offset high")
    code_low, code_high = _frequency(code_low, "code low"), _frequency(code_high, "code high")
    if not low < mid < high:
        raise FigureError(f"frequency does not rise with PFD2 offset ({low}, {mid}, {high})")
    if not code_low < mid < code_high:
        raise FigureError(f"frequency does not rise with the centering code ({code_low}, {mid}, {code_high})")
    k_t = (high - low) / (2 * offset)
    return {
        "kt_mhz_per_ns": k_t * 1e-15,
        "kt_frac_pct_per_ns": k_t / mid * 1e-9 * 100,
        "fine_low_pct": (low / mid - 1) * 100,
        "fine_high_pct": (high / mid - 1) * 100,
        "center_span_low_pct": (1 - code_low / mid) * 100,
        "center_span_high_pct": (code_high / mid - 1) * 100,
        "center_lsb_ppm": math.log(code_high / code_low) / CODE_MAX * 1e6,
    }


def power_at(points, target, vdd):
    """Supply power in mW at target Hz, linear between the two measured points
    that bracket it; points are (f Hz, current mA)."""
    checked = sorted((_frequency(f, "point"), _number(i, "current")) for f, i in points)
    for (f1, i1), (f2, i2) in zip(checked, checked[1:]):
        if f1 <= target <= f2 and f2 > f1:
            return vdd * (i1 + (i2 - i1) * (target - f1) / (f2 - f1))
    raise FigureError(f"{target / 1e6:.0f} MHz is outside the measured points")


def read_columns(path, count=2):
    """Numeric columns of an ngspice wrdata file with a header line."""
    path = Path(path)
    if not path.exists():
        raise FigureError(f"missing {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()):
        fields = line.split()
        if number == 0 or not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FigureError(f"{path}: unparsed line {number + 1}: {line!r}") from None
        if len(values) != count or not all(math.isfinite(v) for v in values):
            raise FigureError(f"{path}: bad line {number + 1}: {line!r}")
        rows.append(values)
    if not rows:
        raise FigureError(f"{path}: no data")
    return [list(column) for column in zip(*rows)]


def dac_figures(codes, currents):
    """Steps of the centering DAC from the control current at every code."""
    if len(codes) != CODE_MAX + 1 or len(currents) != CODE_MAX + 1:
        raise FigureError(f"expected {CODE_MAX + 1} codes, got {len(codes)}")
    if any(round(code) != index or abs(code - index) > 1e-6 for index, code in enumerate(codes)):
        raise FigureError("codes are not 0 to 2047 in order")
    currents = [_number(value, "DAC current") for value in currents]
    lsb = (currents[-1] - currents[0]) / CODE_MAX
    if lsb <= 0:
        raise FigureError("control current does not rise with the centering code")
    dnl = [(b - a) / lsb - 1 for a, b in zip(currents, currents[1:])]
    worst = max(range(len(dnl)), key=lambda index: abs(dnl[index]))
    return {
        "center_dnl_lsb": abs(dnl[worst]),
        "center_dnl_code": worst + 1,
        "center_monotonic": 1.0 if min(dnl) > -1 else 0.0,
        "center_lsb_current_ppm": lsb / currents[CODE_MID] * 1e6,
    }


def center_code(measure, target, steps=8):
    """Centering code whose zero-offset frequency is nearest target in ratio.
    measure(code) gives Hz and must rise with the code; the bracket is narrowed
    by interpolation in log frequency, which the DAC and ring follow closely."""
    low, high = 0, CODE_MAX
    f_low, f_high = _frequency(measure(low), "code 0"), _frequency(measure(high), "code 2047")
    if not f_low < f_high:
        raise FigureError(f"frequency does not rise with the centering code ({f_low}, {f_high})")
    if target <= f_low:
        return low
    if target >= f_high:
        return high
    for _ in range(steps):
        if high - low <= 1:
            break
        guess = low + (high - low) * math.log(target / f_low) / math.log(f_high / f_low)
        code = min(high - 1, max(low + 1, round(guess)))
        f = _frequency(measure(code), f"code {code}")
        if f < target:
            low, f_low = code, f
        else:
            high, f_high = code, f
    return low if math.log(target / f_low) <= math.log(f_high / target) else high


def zero_offset_code(rundir, band, target, prepared, tstep_max=0.0):
    """Centering code that puts target at zero PFD2 offset in one band (osc deck),
    at the largest time step tstep_max when it is given."""
    def measure(code):
        return run_points(Path(rundir) / f"code{code:04d}", band, [(code, 0.0)], prepared,
                          tstep_max=tstep_max)[0][0]
    return center_code(measure, target)


def estimate_hz(band):
    """Rough mid-range frequency of a band, only used to size its time step and run."""
    return EST_BAND0_HZ * EST_STEP ** (-band)


def run_points(rundir, band, points, prepared, settle=SETTLE_BAND, tstep_max=0.0):
    """Frequency in Hz and supply current in mA at up to four (code, offset) points
    of one band, in one ngspice run."""
    sim.prepare(rundir, *prepared)
    scale = 1.0
    for _ in range(RETRIES + 1):
        params = dict(band=band, npoints=len(points), vinp=MID[0], vinn=MID[1], tsettle=settle,
                      tstep_max=f"{tstep_max:.4g}")
        for slot, (code, offset) in zip(SLOTS, points):
            params[f"center_{slot}"] = code
            params[f"offset_{slot}"] = f"{offset:.4g}"
            params[f"fest_{slot}"] = f"{scale * estimate_hz(band) * EST_POINT.get((code, offset), 0.6):.4g}"
        deck = sim.write_deck(rundir, DECK.name, DECK.read_text(), params)
        values = sim.run(rundir, deck)
        names = [("f_mhz", "i_ma")] + [(f"f_{s}_mhz", f"i_{s}_ma") for s in SLOTS[1:len(points)]]
        if all(f in values and i in values for f, i in names):
            return [(values[f] * 1e6, values[i]) for f, i in names]
        # A run too short for the cycles it counts: the guess was too high, so retry longer
        scale /= 2
    raise sim.SimError(f"band {band}: no oscillation measured, see {rundir}")


BAND_LINE = re.compile(r"^\s*(band_index|band_f_mhz|band_i_ma)\s*=\s*(\S+)\s*$")


def read_bands(log):
    """{band: (f MHz, i mA)} from the band_index, band_f_mhz, band_i_ma lines of a
    band run's log, in that order. A band whose cycles were not counted reads 0."""
    path = Path(log)
    if not path.exists():
        raise FigureError(f"missing {path}")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = BAND_LINE.match(line)
        if match:
            try:
                found.append((match.group(1), float(match.group(2))))
            except ValueError:
                raise FigureError(f"{path}: unparsed line {line!r}") from None
    if not found or len(found) % 3:
        raise FigureError(f"{path}: {len(found)} band lines, expected whole triples")
    result = {}
    for index in range(0, len(found), 3):
        names = [name for name, _ in found[index:index + 3]]
        if names != ["band_index", "band_f_mhz", "band_i_ma"]:
            raise FigureError(f"{path}: band lines out of order ({names})")
        band, f_mhz, i_ma = (value for _, value in found[index:index + 3])
        if band != round(band) or not 0 <= band < BANDS or round(band) in result:
            raise FigureError(f"{path}: bad band index {band}")
        result[round(band)] = (_number(f_mhz, f"band {band}"), _number(i_ma, f"band {band}"))
    return result


def run_bands(rundir, point, bands, prepared, ncyc=COUNT_CYCLES):
    """Frequency in Hz and supply current in mA of one (code, offset) point at
    each of bands, each band a fresh start of the ring, in one ngspice run."""
    sim.prepare(rundir, *prepared)
    code, offset = point
    measured = {}
    scale = 1.0
    for attempt in range(RETRIES + 1):
        missing = [band for band in bands if band not in measured]
        if not missing:
            break
        params = dict(center=code, offset=f"{offset:.4g}", tsettle=SETTLE_BAND, ncyc=ncyc)
        for band in missing:
            params[f"fest_{band}"] = f"{scale * estimate_hz(band) * EST_POINT.get(point, 0.6):.4g}"
        folder = Path(rundir) if attempt == 0 else Path(rundir) / f"retry{attempt}"
        if attempt:
            sim.prepare(folder, *prepared)
        deck = sim.write_deck(folder, BANDS_DECK.name, BANDS_DECK.read_text(), params)
        sim.run(folder, deck)
        for band, (f_mhz, i_ma) in read_bands(folder / (deck.stem + ".log")).items():
            if band in missing and f_mhz > 0:
                measured[band] = (f_mhz * 1e6, i_ma)
        # A run too short for the cycles it counts: the guess was too high, so retry longer
        scale /= 2
    missing = [band for band in bands if band not in measured]
    if missing:
        raise sim.SimError(f"bands {missing}: no oscillation measured, see {rundir}")
    return measured


def whole_codes(codes, currents, split=DAC_SPLIT):
    """The rows of a sweep in steps of 1/split that fall on whole codes."""
    if len(codes) != len(currents) or len(codes) != CODE_MAX * split + 1:
        raise FigureError(f"expected {CODE_MAX * split + 1} sweep points, got {len(codes)}")
    picked_codes, picked_currents = [], []
    for index, (code, current) in enumerate(zip(codes, currents)):
        if abs(code - index / split) > 1e-6:
            raise FigureError(f"sweep point {index} is at code {code}, expected {index / split}")
        if index % split == 0:
            picked_codes.append(code)
            picked_currents.append(current)
    return picked_codes, picked_currents


def run_dac(rundir, prepared):
    """Control current at every centering code (v2i deck)."""
    sim.prepare(rundir, *prepared)
    # one point of the input sweep, which nothing here reads
    params = dict(code_step=f"{1 / DAC_SPLIT:g}", vdiff_max=0, vdiff_step=1)
    deck = sim.write_deck(rundir, DAC_DECK.name, DAC_DECK.read_text(), params)
    sim.run(rundir, deck)
    return whole_codes(*read_columns(Path(rundir) / "center_dac.txt"))


def tuning(base, prepared, pool):
    """Every band at mid code and at both ends."""
    runs = {point: pool.submit(run_bands, base / f"bands_{name}", point, range(BANDS), prepared)
            for name, point in zip(("mid", "low", "high"), BAND_POINTS)}
    mid, low, high = (runs[point].result() for point in BAND_POINTS)
    result = figures([(low[band][0], mid[band][0], high[band][0]) for band in range(BANDS)])
    for band in range(BANDS):
        result[f"band_{band}_mid_ma"] = mid[band][1]
    return result, mid


def gains(base, prepared, pool, mids, vdd):
    """Oscillator gain and centering span at the bands nearest 300 and 600 MHz."""
    chosen = {name: nearest_band({b: f for b, (f, _) in mids.items()}, target)
              for name, target in GAIN_TARGETS.items()}
    fine = {name: pool.submit(run_points, base / f"gain_{name}", band, FINE_POINTS, prepared, SETTLE_GAIN)
            for name, band in chosen.items()}
    codes = {name: pool.submit(run_points, base / f"code_{name}", band, CODE_POINTS, prepared, SETTLE_GAIN)
             for name, band in chosen.items()}
    result = {}
    spans_low, spans_high = [], []
    for name, band in chosen.items():
        (mid, i_mid), (low, i_low), (high, i_high) = fine[name].result()
        (code_low, i_code_low), (code_high, i_code_high) = codes[name].result()
        one = gain_figures(mid, low, high, code_low, code_high)
        result[f"band_{name}"] = band
        result[f"kt_mhz_per_ns_{name}"] = one["kt_mhz_per_ns"]
        result[f"kt_frac_{name}_pct_per_ns"] = one["kt_frac_pct_per_ns"]
        result[f"fine_low_{name}_pct"] = one["fine_low_pct"]
        result[f"fine_high_{name}_pct"] = one["fine_high_pct"]
        result[f"center_lsb_{name}_ppm"] = one["center_lsb_ppm"]
        spans_low.append(one["center_span_low_pct"])
        spans_high.append(one["center_span_high_pct"])
        if name == "n12":
            points = [(mid, i_mid), (low, i_low), (high, i_high), (code_low, i_code_low), (code_high, i_code_high)]
            result["power_600_mw"] = power_at(points, POWER_TARGET_HZ, vdd)
    result["center_span_low_pct"] = min(spans_low)
    result["center_span_high_pct"] = min(spans_high)
    return result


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

    try:
        codes, currents = run_dac(base / "dac", prepared)
        result = dac_figures(codes, currents)
        vdd = sim.corner_vdd(base / "dac")
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            tuned, mids = tuning(base, prepared, pool)
            result.update(tuned)
            result.update(gains(base, prepared, pool, mids, vdd))
        header, cells = prepared
        if header is None:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        result.update(drift.drift(header, cells, base / "drift"))
    except (sim.SimError, FigureError, drift.DriftError, KeyError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
