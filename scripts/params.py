"""Parameters of the loop model from the block benches at one corner.

The corner comes from $SIGNOFF_HEADER and $SIGNOFF_NETLIST under signoff, or
from --corner for a run by hand. The result is written twice, as JSON and as
a flat text file of "name value" lines that the model reads with $fscanf.
Times are in ns, frequencies in MHz, shares and fractions bare.

| key | meaning | bench and figure |
|---|---|---|
| f_ref_mhz | reference frequency | the specification |
| vdd | supply | corner header |
| ref_p_delay_ns, ref_n_delay_ns | reference buffer delays | pfd_params: ref_p_ps, ref_n_ps |
| pfd_reset_ns | detector reset pulse | pfd_params: reset_ps |
| pfd_wide_ns | threshold of the main PFD's wide | the architecture (0.5 ns) |
| pfd2_wide_ns | threshold of PFD2's wide2 | pfd_params: wide_pfd2_ns |
| divider_step_ns | output delay while step is high | divider: mean of phase_step_rise_ps and phase_step_fall_ps |
| pgen_ks_up_cC, pgen_ks_dn_cC | width gain k_s of each channel at code C (0 to 7) | pulse_gen: codeC_ks_up, codeC_ks_dn |
| pgen_offset_up_ns_cC, pgen_offset_dn_ns_cC | offset of each channel at code C | pulse_gen: codeC_offset_up_ps, codeC_offset_dn_ps |
| pgen_end_ns | latest end of an output pulse after its leading edge | pulse_gen: end_max_ns |
| ring_trim, ring_fine, ring_frac | integrator trim preset | trim fit |
| ring_f_mhz | ring frequency at the preset, dithered | trim fit: f_mhz |
| ring_coarse_step_ppm, ring_fine_step_ppm | trim steps | trim fit |
| ring_first_edge_err_ns | first edge after run, less T/2 | int_ring: first_edge_err_ns |
| r_i_up, r_i_dn | ring steering shares | vcdl: r_i_up, r_i_dn, else int_ring: r_i at steer 1 and 2 |
| r_d_up, r_d_dn | line steering shares | vcdl: r_d_up, r_d_dn, else r_d_su, r_d_sd |
| d_over_t | line delay over ring period | vcdl: d_over_t |
| filter_pole1_mhz, filter_pole2_mhz | loaded filter poles | filter: pole1_mhz, pole2_mhz |
| band_K_mid_mhz | band K at mid-range control and centering | osc deck per band: f_mhz |
| f_n6_mhz, f_n12_mhz, kt_mhz_per_ns_n6, kt_mhz_per_ns_n12 | K_t at the bands nearest 300 and 600 MHz | osc deck at mid-range, osc_kt deck with 50 mV on either side in one run |
| center_span_low_pct, center_span_high_pct | centering DAC reach below and above code 1024 | osc deck at center 0 and 2047 |
| ring_base_units | fixed part of the ring's stage current in coarse trim units | int_ring subcircuit: base mirror over the coarse LSB mirror |

The bias start-up is a table, not a parameter: bias_start.sp gives the ring's
and the line's sink current against its settled value after enable, from a
drained filter and from the bias-off operating point, and start_tables()
turns each into rows of (ns after enable, ring fraction, line fraction).

A figure that a bench does not print stops the run with its name.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

F_REF_MHZ = 50.0
WIDE_NS = 0.5
BANDS = 16
CODES = 8
KT_SWING = 0.05

# Settled osc runs (K_t here, centering and K_t in the loop bench's presets):
# the ring still runs about 0.4 % fast 15 ns after its start, so they count
# 20 cycles from 40 ns
SETTLE = "40n"
SETTLED_CYCLES = 20
MID = 0.012

# block runs at once
JOBS = 3

# The line bench's pairs start three ring edges earlier than its own default,
# right after the warm-up pulses, which takes three of its 22 periods off.
LINE_EDGES = dict(e_ref=3, e_us=6, e_ul=9, e_ds=12, e_dl=15)

# The step delay is the same at every ratio within 2 ps, so the divider runs
# at the lowest ratio the loop uses, which takes half the time of N = 12.
DIVIDER_RATIO = 6

# bias start-up table: fine steps over the core's start, then coarse ones
START_DECK = "benches/bias_start.sp"
STARTS = ("drained", "off")
START_FINE_NS = (2000.0, 50.0)
START_STEP_NS = 500.0

# figure names of the block benches
STEP_FIGURES = ("phase_step_rise_ps", "phase_step_fall_ps")
PGEN_END_FIGURE = "end_max_ns"

REQUIRED = [
    "f_ref_mhz", "vdd", "ref_p_delay_ns", "ref_n_delay_ns", "pfd_reset_ns", "pfd_wide_ns", "pfd2_wide_ns",
    "divider_step_ns", "pgen_end_ns",
    "ring_f_mhz", "ring_trim", "ring_fine", "ring_frac", "ring_coarse_step_ppm", "ring_fine_step_ppm",
    "ring_first_edge_err_ns", "r_i_up", "r_i_dn", "r_d_up", "r_d_dn", "d_over_t",
    "filter_pole1_mhz", "filter_pole2_mhz",
    "kt_mhz_per_ns_n6", "kt_mhz_per_ns_n12", "f_n6_mhz", "f_n12_mhz",
    "center_span_low_pct", "center_span_high_pct", "ring_base_units",
] + [f"band_{band}_mid_mhz" for band in range(BANDS)] + [
    f"pgen_{name}_c{code}" for code in range(CODES)
    for name in ("ks_up", "ks_dn", "offset_up_ns", "offset_dn_ns")]


class ParamsError(RuntimeError):
    pass


def check(params):
    """Every required key present, finite and numeric; returns a plain dict of floats."""
    if not isinstance(params, dict):
        raise ParamsError("parameters must be a mapping of name to value")
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise ParamsError(f"parameters missing: {', '.join(missing)}")
    result = {}
    for key, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamsError(f"parameter {key} is not a finite number: {value!r}")
        result[key] = float(value)
    for key in ("f_ref_mhz", "vdd", "ring_f_mhz", "d_over_t", "filter_pole1_mhz", "filter_pole2_mhz",
                "kt_mhz_per_ns_n6", "kt_mhz_per_ns_n12", "f_n6_mhz", "f_n12_mhz", "pfd_wide_ns",
                "pfd2_wide_ns", "divider_step_ns", "pgen_end_ns", "r_d_up", "r_d_dn", "r_i_up", "r_i_dn",
                "ring_base_units",
                *(f"pgen_ks_{side}_c{code}" for code in range(CODES) for side in ("up", "dn"))):
        if result[key] <= 0:
            raise ParamsError(f"parameter {key} must be positive, got {result[key]}")
    return result


def read(path):
    """Read a parameter file written by write(), JSON or flat text."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"parameter file {path} is missing")
    text = path.read_text()
    if path.suffix == ".json":
        try:
            return check(json.loads(text))
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path}: not JSON ({error})") from None
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split()
        try:
            if len(parts) != 2:
                raise ValueError
            params[parts[0]] = float(parts[1])
        except ValueError:
            raise ParamsError(f"{path}:{number}: expected 'name value', got {line!r}") from None
    return check(params)


def write(params, text_path, json_path=None):
    params = check(params)
    Path(text_path).write_text("".join(f"{key} {value:.10g}\n" for key, value in params.items()))
    if json_path:
        Path(json_path).write_text(json.dumps(params, indent=1) + "\n")


def need(values, key, bench):
    if key not in values:
        raise ParamsError(f"{bench} bench printed no {key}")
    return values[key]


def k_s_table(params):
    """Mean k_s of both channels at each code, code 0 first."""
    return [(params[f"pgen_ks_up_c{code}"] + params[f"pgen_ks_dn_c{code}"]) / 2 for code in range(CODES)]


def pulse_table(values):
    """Per-code gains and offsets and the latest end, from the pulse_gen bench's figures."""
    result = {}
    for code in range(CODES):
        for side in ("up", "dn"):
            result[f"pgen_ks_{side}_c{code}"] = need(values, f"code{code}_ks_{side}", "pulse_gen")
            result[f"pgen_offset_{side}_ns_c{code}"] = need(values, f"code{code}_offset_{side}_ps", "pulse_gen") * 1e-3
    result["pgen_end_ns"] = need(values, PGEN_END_FIGURE, "pulse_gen")
    return result


def step_delay(values):
    """Divider step delay in ns, the mean of its rising and falling edge shifts."""
    return sum(need(values, name, "divider") for name in STEP_FIGURES) / len(STEP_FIGURES) * 1e-3


def bench_figures(text):
    """The 'name = value' lines of a bench script's output."""
    figures = {}
    for line in text.splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|inf|nan)\s*$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def pulse_gen_bench(rundir, corner=None):
    """The pulse_gen bench's short train, which covers every code in one run."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(sim.ROOT / "scripts" / "pulse_gen.py"), "--short", "--dir", str(rundir)]
    if corner:
        command += ["--corner", corner]
    path = rundir / "short.log"
    with open(path, "w") as log:
        code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=sim.ROOT).returncode
    if code != 0:
        raise ParamsError(f"pulse_gen bench failed (exit {code}), see {path}")
    values = bench_figures(path.read_text(errors="replace"))
    need(values, PGEN_END_FIGURE, "pulse_gen")
    return values


def fine_run(figures, fit):
    """The trim fit's own int_ring run at the preset's codes and the bench's
    time step, or None. Its first edge is the bench's, because the first edge
    comes long before anything that the run's counts change. A preset moved by
    the check was not run there."""
    import trim_fit

    return figures.get((fit["trim"], fit["fine"], trim_fit.STEPS))


def span_pct(f_end, f_mid):
    return abs(f_end / f_mid - 1) * 100


def ring_base_units(cells):
    """Base mirror of the integrating ring in coarse trim units, from its subcircuit."""
    body = re.search(r"^\.subckt\s+int_ring\b(.*?)^\.ends", cells, re.M | re.S | re.I)
    if not body:
        raise ParamsError("cell netlist has no int_ring subcircuit")

    def units(name):
        found = re.search(rf"^{name}\s[^\n]*", body.group(1), re.M | re.I)
        if not found:
            raise ParamsError(f"int_ring has no {name}")
        multiplier = re.search(r"\bm=(\d+)\b", found.group(0))
        return int(multiplier.group(1)) if multiplier else 1

    return units("XPbase") / units("XPc0")


def start_rows(path):
    """Rows (ns after enable, ring, line) of a wrdata file of bias_start.sp on
    the table's grid, from the enable edge on."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"bias start-up run wrote no {path.name}")
    data = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if number == 1 and parts and not re.match(r"^[-+0-9.]", parts[0]):
            continue
        try:
            if len(parts) != 4:
                raise ValueError
            data.append([float(value) for value in parts[1:]])
        except ValueError:
            raise ParamsError(f"{path}:{number}: expected time, time_ns, ring, line, got {line!r}") from None
    data = np.array(data)
    if len(data) < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ParamsError(f"{path}: fewer than two points, a value that is not finite, or time not rising")
    end = data[-1, 0]
    if data[0, 0] > 0 or end < START_FINE_NS[0]:
        raise ParamsError(f"{path}: run does not cover the enable edge and {START_FINE_NS[0]:g} ns after it")
    grid = np.concatenate([np.arange(0.0, START_FINE_NS[0], START_FINE_NS[1]),
                           np.arange(START_FINE_NS[0], end, START_STEP_NS)])
    return [(float(t_ns), float(np.interp(t_ns, data[:, 0], data[:, 1])),
             float(np.interp(t_ns, data[:, 0], data[:, 2]))) for t_ns in grid]


def write_start(rows, path):
    lines = ["# bias start-up: ns after enable, ring and line sink currents over their settled values\n"]
    lines += [f"{t_ns:.1f} {ring:.6f} {line:.6f}\n" for t_ns, ring, line in rows]
    Path(path).write_text("".join(lines))


def read_start(path):
    """A start-up table written by write_start(), checked as the model reads it."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"bias start-up table {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            values = [float(value) for value in line.split()]
            if len(values) != 3 or not all(math.isfinite(value) for value in values):
                raise ValueError
        except ValueError:
            raise ParamsError(f"{path}:{number}: expected 'ns ring line', got {line!r}") from None
        rows.append(tuple(values))
    if len(rows) < 2 or rows[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise ParamsError(f"{path}: a table starts at 0 ns and rises, with two rows or more")
    return rows


def start_tables(rundir, header, cells):
    """The bias start-up tables, one for each start, by the start-up deck at the corner."""
    folder = sim.prepare(Path(rundir), header, cells)
    path = sim.write_deck(folder, Path(START_DECK).name, (sim.ROOT / START_DECK).read_text())
    try:
        sim.run(folder, path)
    except sim.SimError as error:
        raise ParamsError(str(error)) from None
    return {start: start_rows(folder / f"start_{start}.txt") for start in STARTS}


def corner_inputs(corner=None):
    """Corner header and cell netlist: by hand at a named corner, else from signoff."""
    if corner:
        return sim.hand_header(corner), sim.hand_cells()
    if not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        raise ParamsError("no corner: give --corner or run under signoff")
    return Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text()


def measure(rundir, corner=None, log=print, keep=None, jobs=None):
    """Run the block benches at the corner and return the parameters. A dict given
    as keep receives the whole trim fit, line and filter results, for a bench
    that needs more of them than the parameters hold. The benches run jobs at
    a time (default $SPANLOCK_JOBS, else JOBS), each in its own folder."""
    import osc
    import trim_fit

    rundir = Path(rundir)
    header, cells = corner_inputs(corner)
    jobs = jobs or int(os.environ.get("SPANLOCK_JOBS", JOBS))

    def bench(name, deck, **params):
        folder = sim.prepare(rundir / name, header, cells)
        path = sim.write_deck(folder, Path(deck).name, (sim.ROOT / deck).read_text(), params)
        try:
            return sim.run(folder, path)
        except sim.SimError as error:
            raise ParamsError(str(error)) from None

    result = {"f_ref_mhz": F_REF_MHZ, "pfd_wide_ns": WIDE_NS}
    prepared = sim.prepare(rundir / "corner", header, cells)
    result["vdd"] = sim.corner_vdd(prepared)
    result["ring_base_units"] = ring_base_units(cells)
    mark = children_cpu()

    # integrator trim, the ring's own figures, then the line and steering shares
    def ring_and_line():
        found = {}
        runner = trim_fit.Runner(rundir / "trim_fit", header, cells)
        fit = trim_fit.fit(runner, F_REF_MHZ * 1e6, log=log)
        found.update(ring_trim=fit["trim"], ring_fine=fit["fine"], ring_frac=fit["frac"], ring_f_mhz=fit["f_mhz"],
                     ring_coarse_step_ppm=fit["coarse_step_ppm"], ring_fine_step_ppm=fit["fine_step_ppm"])
        ring = fine_run(runner.figures, fit)
        if ring is None:
            ring = bench("int_ring", "benches/int_ring.sp", trim=fit["trim"], fine=fit["fine"], cycles=4)
        found["ring_first_edge_err_ns"] = need(ring, "first_edge_err_ns", "int_ring")

        line = bench("vcdl", "benches/vcdl.sp", trim=fit["trim"], fine=fit["fine"], **LINE_EDGES)
        found["d_over_t"] = need(line, "d_over_t", "vcdl")
        if "r_d_up" in line or "r_d_dn" in line:
            found["r_d_up"] = need(line, "r_d_up", "vcdl")
            found["r_d_dn"] = need(line, "r_d_dn", "vcdl")
        else:
            found["r_d_up"] = need(line, "r_d_su", "vcdl")
            found["r_d_dn"] = need(line, "r_d_sd", "vcdl")
        if "r_i_up" in line or "r_i_dn" in line:
            found["r_i_up"] = need(line, "r_i_up", "vcdl")
            found["r_i_dn"] = need(line, "r_i_dn", "vcdl")
        else:
            log("# vcdl bench prints no r_i_up, r_i_dn: taking them from the int_ring bench")
            up = bench("int_ring_su", "benches/int_ring.sp", trim=fit["trim"], fine=fit["fine"], steer=1)
            dn = bench("int_ring_sd", "benches/int_ring.sp", trim=fit["trim"], fine=fit["fine"], steer=2)
            found["r_i_up"] = abs(need(up, "r_i", "int_ring"))
            found["r_i_dn"] = abs(need(dn, "r_i", "int_ring"))
        if keep is not None:
            keep["trim_fit"] = fit
            keep["vcdl"] = dict(line)
        return found

    # detectors, divider step and filter
    def detectors():
        found = {}
        pfd = bench("pfd", "benches/pfd_params.sp", sweep=0)
        if need(pfd, "ok", "pfd_params") != 1:
            raise ParamsError("pfd_params bench: a measure failed, see its log")
        sweep = bench("pfd_sweep", "benches/pfd_params.sp", detector=0)
        if need(sweep, "ok", "pfd_params") != 1:
            raise ParamsError("pfd_params bench, PFD2 sweep: a measure failed, see its log")
        found["pfd_reset_ns"] = need(pfd, "reset_ps", "pfd_params") * 1e-3
        found["ref_p_delay_ns"] = need(pfd, "ref_p_ps", "pfd_params") * 1e-3
        found["ref_n_delay_ns"] = need(pfd, "ref_n_ps", "pfd_params") * 1e-3
        found["pfd2_wide_ns"] = need(sweep, "wide_pfd2_ns", "pfd_params")
        found["divider_step_ns"] = step_delay(bench("divider", "benches/divider.sp", ratio=DIVIDER_RATIO,
                                                    ratio_next=DIVIDER_RATIO))
        poles = bench("filter", "benches/filter.sp")
        if keep is not None:
            keep["filter"] = dict(poles)
        found["filter_pole1_mhz"] = need(poles, "pole1_mhz", "filter")
        found["filter_pole2_mhz"] = need(poles, "pole2_mhz", "filter")
        return found

    def pulse_generator():
        return pulse_table(pulse_gen_bench(rundir / "pulse_gen", corner))

    # main ring bands, gain and centering span
    def frequency(name, band, vinp=MID, vinn=MID, center=1024, fest=400e6, settled=False):
        counts = dict(tsettle=SETTLE, ncyc=SETTLED_CYCLES) if settled else {}
        values = bench(name, "benches/osc.sp", band=band, vinp=vinp, vinn=vinn, center_a=center,
                       fest=f"{fest:.4g}", **counts)
        return need(values, "f_mhz", f"osc ({name})")

    # Both points of a gain share one run, because at fast the switched-out
    # bank units' plates land at a level of their own at every operating point.
    def gain_pair(name, band, fest):
        values = bench(name, "benches/osc_kt.sp", band=band, vinp=MID, vinn=MID, swing=KT_SWING,
                       fest=f"{fest:.4g}", tsettle=SETTLE, ncyc=SETTLED_CYCLES)
        return need(values, "f_high_mhz", f"osc_kt ({name})"), need(values, "f_low_mhz", f"osc_kt ({name})")

    def band_mid(band):
        return frequency(f"osc_band{band:02d}", band, fest=osc.estimate_hz(band))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        blocks = [pool.submit(task) for task in (ring_and_line, pulse_generator, detectors)]
        bands = {band: pool.submit(band_mid, band) for band in range(BANDS)}
        mids = {band: future.result() for band, future in bands.items()}
        result.update({f"band_{band}_mid_mhz": mids[band] for band in range(BANDS)})

        offset_ns = 2 * KT_SWING / result["vdd"] * 1e3 / F_REF_MHZ
        gains = {}
        for ratio in (6, 12):
            target = ratio * F_REF_MHZ
            band = min(mids, key=lambda b: abs(math.log(mids[b] / target)))
            result[f"f_n{ratio}_mhz"] = mids[band]
            gains[ratio] = pool.submit(gain_pair, f"osc_kt{ratio}", band, target * 1e6)
        band = min(mids, key=lambda b: abs(math.log(mids[b] / (12 * F_REF_MHZ))))
        spans = [pool.submit(frequency, f"osc_center_{side}", band, center=code, fest=mids[band] * 1e6)
                 for side, code in (("low", 0), ("high", 2047))]
        for ratio, pair in gains.items():
            high, low = pair.result()
            result[f"kt_mhz_per_ns_n{ratio}"] = (high - low) / offset_ns
        result["center_span_low_pct"] = span_pct(spans[0].result(), mids[band])
        result["center_span_high_pct"] = span_pct(spans[1].result(), mids[band])
        for future in blocks:
            result.update(future.result())
    log(f"# block parameters: {children_cpu() - mark:.0f} s of CPU, {jobs} at a time")
    return check(result)


def children_cpu():
    own = os.times()
    return own.children_user + own.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(sim.HAND_CORNERS), help="block runs by hand at this corner")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR or build/hand/params)")
    parser.add_argument("--from", dest="source", help="check and rewrite a saved parameter file")
    args = parser.parse_args(argv)

    rundir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/hand/params")
    rundir.mkdir(parents=True, exist_ok=True)
    try:
        if args.source:
            params = read(args.source)
        else:
            params = measure(rundir, args.corner, log=lambda line: print(line, file=sys.stderr))
        write(params, rundir / "params.txt", rundir / "params.json")
    except ParamsError as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    for key, value in params.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
