"""Random jitter estimate from ring impulse sensitivities and device noise."""

import argparse
import json
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopeq  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

F_REF = 50e6
RATIO = 12
BAND = (10e3, 25e6)
GRID_POINTS = 400
BENCHES = sim.ROOT / "benches"
PRESETS = Path(__file__).resolve().parent / "loop_presets_tt.json"

# Assumed figures for what is not simulated
REFERENCE_FLOOR_DBC = -150.0
EDGE_JITTER_S = {"main_pfd": 0.2e-12, "pulse_gen": 0.3e-12, "divider": 0.3e-12, "pfd2": 0.2e-12}
DETECTOR_DELAY = 1e-9

# Architecture budget by source (ps)
BUDGET_PS = {"int_ring": 8, "int_ring_bias": 3, "line": 4, "v2i_filter": 4, "main_ring": 3,
             "detectors": 2, "other_bias": 2, "reference": 1}


class JitterError(ValueError):
    pass


# ngspice ascii raw files

def read_raw(path):
    """Names and a points-by-variables array of the one real plot in an ascii raw file."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"raw file {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    count = points = None
    names = []
    for index, line in enumerate(lines):
        if line.startswith("Flags:") and "complex" in line:
            raise JitterError(f"raw file {path} holds a complex plot")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise JitterError(f"raw file {path} lists variables before their count")
            # Fields are tab separated: some noise names hold spaces (rppd "body 1/f noise").
            names = [entry.strip("\t ").split("\t")[1] for entry in lines[index + 1:index + 1 + count]
                     if entry.count("\t") >= 2]
        elif line.startswith("Values:"):
            tokens = " ".join(lines[index + 1:]).split()
            break
    else:
        raise JitterError(f"raw file {path} has no values")
    if not names or count is None or points is None or len(names) != count:
        raise JitterError(f"raw file {path} has a garbled header")
    if len(tokens) != points * (count + 1):
        raise JitterError(f"raw file {path} holds {len(tokens)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as err:
        raise JitterError(f"raw file {path} has an unreadable value: {err}") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise JitterError(f"raw file {path} has its points out of order")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise JitterError(f"raw file {path} holds NaN or infinite values")
    return names, data


def instance(name):
    """Instance path of a noise contribution: onoise_n.xring.xni3.nsg13_lv_nmos -> xring.xni3.

    Devices inside the kit's wrappers carry a one-letter type prefix, and the
    compiled models also the name of the inner instance, which are dropped.
    """
    parts = name[len("onoise_"):].split(".")
    if len(parts) > 2 and len(parts[0]) == 1:
        parts = parts[1:-1] if parts[0] == "n" else parts[1:]
    return ".".join(parts)


def device_noise(path):
    """Noise frequencies and, per device instance, the total and the flicker PSD (A^2/Hz)."""
    names, data = read_raw(path)
    if "frequency" not in names:
        raise JitterError(f"raw file {path} is not a noise plot")
    freq = data[:, names.index("frequency")]
    columns = {}
    for column, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            columns.setdefault(name, []).append(column)
    totals = {}
    flicker = {}
    for name, found in columns.items():
        parent = next((other for other in columns if name.startswith(other + "_")), None)
        power = np.sum(data[:, found] ** 2, axis=1)
        if parent is None:
            totals[instance(name)] = power
        elif name.endswith("_flicker") or "1/f" in name:
            key = instance(parent)
            flicker[key] = flicker.get(key, 0) + power
    if not totals:
        raise JitterError(f"raw file {path} holds no device contributions")
    for key in totals:
        flicker.setdefault(key, np.zeros_like(freq))
    return freq, totals, flicker


# impulse sensitivity

def isf_from_kicks(edges, kick_times, charge, skip=1):
    """Phase shift per charge (rad/C) and cycle position of each kick.

    Rising edges of the kicked node are fitted as e_n = a + n T + b n^2 plus one
    step per kick, leaving out the first edge after each kick, which still
    carries the amplitude disturbance. A kick that moves the edges earlier
    advances the phase, so its sensitivity is positive.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if charge == 0 or edges.size < 4 or kicks.size < 2:
        raise JitterError("too few edges or kicks, or no kick charge")
    # Edges from the start-up drift too far for the fit, so only the last
    # three cycles before the first kick are kept.
    later = np.diff(edges[edges > kicks[0]])
    if later.size:
        edges = edges[edges > kicks[0] - 3.5 * np.median(later)]
    if kicks[0] <= edges[1] or kicks[-1] >= edges[-1 - skip]:
        raise JitterError("every kick needs settled edges on both sides")
    index = np.arange(edges.size)
    after = np.searchsorted(kicks, edges)
    keep = np.ones(edges.size, dtype=bool)
    for kick in kicks:
        first = np.searchsorted(edges, kick)
        keep[first:first + skip] = False
    steps = (after[:, None] > np.arange(kicks.size)[None, :]).astype(float)
    design = np.column_stack([np.ones(edges.size), index, index ** 2, steps])[keep]
    if design.shape[0] <= design.shape[1]:
        raise JitterError("more unknowns than settled edges: space the kicks further apart")
    solution, *_ = np.linalg.lstsq(design, edges[keep], rcond=None)
    period = solution[1]
    shifts = solution[3:]
    before = np.searchsorted(edges, kicks) - 1
    position = (kicks - edges[before]) / period
    if np.any(position < 0) or np.any(position >= 1.05):
        raise JitterError("a kick fell outside its cycle")
    sensitivity = -2 * np.pi * shifts / period / charge
    order = np.argsort(position % 1)
    return (position % 1)[order], sensitivity[order], period


def periodic_interp(x, xp, fp):
    xp = np.asarray(xp, dtype=float)
    fp = np.asarray(fp, dtype=float)
    return np.interp(np.asarray(x) % 1, np.concatenate([xp - 1, xp, xp + 1]), np.tile(fp, 3))


def frozen_points(time_axis, edges, count):
    """Times of count evenly spaced points over the last full cycle before edges[-1]."""
    start, stop = edges[-2], edges[-1]
    if not (time_axis[0] <= start < stop <= time_axis[-1]):
        raise JitterError("the cycle for the frozen points is outside the waveform")
    position = (np.arange(count) + 0.5) / count
    return position, start + position * (stop - start)


# ring phase noise (Hajimiri and Lee, with cyclostationary sources)

def ring_phase_noise(isf_x, isf_g, point_x, currents, spectra, frequency, f0, nodes, classify,
                     per_device=None):
    """One-sided phase PSD S_phi(f) of a ring by source group.

    Per bias point j along the cycle, spectra[j] maps a device to its (total,
    flicker) PSD of current into the kicked node. 'local' devices sit on the
    kicked node and have an uncorrelated copy on each of the ring's nodes:
    their white part goes in through Gamma_rms, their flicker through the
    effective Gamma_dc. Devices of any other group reach every node together,
    so their noise adds coherently over the nodes. per_device, if given, is
    filled with each device's slow-noise share of S_phi.
    """
    if len(spectra) != len(point_x) or len(currents) != len(point_x):
        raise JitterError("one current and one spectrum set are needed per bias point")
    g = periodic_interp(point_x, isf_x, isf_g)
    sign = np.sign(currents)
    omega2 = (2 * np.pi * np.asarray(frequency)) ** 2
    white_index = int(np.argmin(np.abs(np.log(np.asarray(frequency) / f0))))
    devices = sorted(set().union(*[set(s[0]) for s in spectra]))
    groups = {}
    white = 0.0
    for device in devices:
        group = classify(device)
        if group is None:
            continue
        total = np.array([s[0].get(device, np.zeros_like(frequency)) for s in spectra])
        flick = np.array([s[1].get(device, np.zeros_like(frequency)) for s in spectra])
        if group == "local":
            white_part = np.clip(total[:, white_index] - flick[:, white_index], 0, None)
            white += np.mean(g ** 2 * white_part)
            coherent = np.mean((g * sign)[:, None] * np.sqrt(flick), axis=0)
            share = nodes * coherent ** 2
            group = "local_flicker"
        else:
            coherent = nodes * np.mean((g * sign)[:, None] * np.sqrt(total), axis=0)
            share = coherent ** 2
        groups[group] = groups.get(group, 0) + share
        if per_device is not None:
            per_device[device] = share / omega2
    groups["local_white"] = nodes * white * np.ones_like(omega2)
    return {name: value / omega2 for name, value in groups.items()}


def current_sensitivity(isf_x, isf_g, point_x, currents, f0, nodes):
    """d ln f / d ln I of a ring from its sensitivity and the held node currents.

    Moving every edge by dt needs each node's own charging current times dt,
    so this is also a check of the kicks: it comes out near 1 when the kicked
    nodes hold the whole state, and lower when internal nodes hold a share.
    """
    g = periodic_interp(point_x, isf_x, isf_g)
    return nodes * np.mean(g * np.asarray(currents)) / (2 * np.pi * f0)


# loop

def loop_parameters(presets):
    """Loop figures from a parameter file, under the names the block benches print."""
    def pick(*names):
        for name in names:
            if name in presets:
                return float(presets[name])
        pairs = [(f"{n}_up", f"{n}_dn") for n in names]
        for up, down in pairs:
            if up in presets and down in presets:
                return 0.5 * (float(presets[up]) + float(presets[down]))
        raise JitterError(f"parameter file has no {' or '.join(names)}")

    code = presets.get("preset_code", presets.get("code"))
    if "k_s" in presets:
        k_s = float(presets["k_s"])
    elif code is not None:
        k_s = (int(code) + 1) / 8
    else:
        raise JitterError("parameter file has no preset_code or k_s")
    f_ref = float(presets.get("f_ref_hz", F_REF))
    params = {
        "k_t": pick("k_t_mhz_per_ns") * 1e15,
        "k_s": k_s,
        "r_i": pick("r_i"),
        "r_d": pick("r_d"),
        "pole1": pick("filter_pole1_mhz") * 1e6,
        "pole2": pick("filter_pole2_mhz") * 1e6,
        "ratio": int(presets.get("ratio", RATIO)),
        "f_ref": f_ref,
        "latency": float(presets.get("loop_latency_ns", 1e9 * (0.5 / f_ref + DETECTOR_DELAY))) * 1e-9,
    }
    for key, value in params.items():
        if not (value > 0 and math.isfinite(value)):
            raise JitterError(f"loop parameter {key} = {value} is not positive")
    return params


def small_signal(p):
    return loopeq.Loop(k_t=p["k_t"], k_s=p["k_s"], r_i=p["r_i"], r_d=p["r_d"], ratio=p["ratio"], f_ref=p["f_ref"],
                       poles=(p["pole1"], p["pole2"]), latency=p["latency"])


def steering(s, p):
    """k_s (r_I/(s T) + r_D): PFD2 time offset per main PFD time error."""
    return small_signal(p).steering(s)


def forward(s, p):
    """Output time per PFD2 time offset: K_t H_f(s) exp(-s t_d) / (N f_ref s)."""
    return small_signal(p).forward(s)


def open_loop(frequency, p):
    return small_signal(p).open_loop(frequency)


def transfers(frequency, p):
    """|H|^2 from each entry point to the output edge time. The reference drives
    the main PFD with its rising edge and PFD2 with its falling edge half a
    period earlier in the loop's path, so it takes the whole-reference transfer."""
    loop = small_signal(p)
    return {
        "oscillator": np.abs(loop.main_ring_entry(frequency)) ** 2,
        "main_pfd": np.abs(loop.main_pfd_entry(frequency)) ** 2,
        "pfd2": np.abs(loop.pfd2_entry(frequency)) ** 2,
        "reference": np.abs(loop.whole_reference(frequency)) ** 2,
    }


def crossover(p, low=1e4, high=1e8):
    """Frequency where |L| = 1."""
    try:
        return small_signal(p).crossover_hz(low, high)
    except loopeq.LoopError as error:
        raise JitterError(f"open loop gain: {error}") from None


# spectra and integration

def loglog_interp(x, xp, fp):
    fp = np.asarray(fp, dtype=float)
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(np.clip(fp, floor, None))))


def rms_jitter(frequency, time_psd, band=BAND):
    """RMS of a one-sided excess time PSD (s^2/Hz) over band, trapezoid on the given grid."""
    frequency = np.asarray(frequency, dtype=float)
    time_psd = np.asarray(time_psd, dtype=float)
    if frequency.shape != time_psd.shape or frequency.size < 2:
        raise JitterError("frequency and PSD must be equal arrays of two points or more")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise JitterError("the spectrum does not cover the integration band")
    if np.any(time_psd < 0) or not np.all(np.isfinite(time_psd)):
        raise JitterError("the spectrum holds negative or non-finite values")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    f, psd = frequency[inside], time_psd[inside]
    return math.sqrt(float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(f))))


def band_grid(band=BAND, points=GRID_POINTS):
    return np.geomspace(band[0], band[1], points)


def phase_to_time(s_phi, f_carrier):
    return np.asarray(s_phi) / (2 * np.pi * f_carrier) ** 2


def dbc(time_psd, f_carrier):
    """L(f) in dBc/Hz of a carrier at f_carrier from its excess time PSD."""
    return 10 * np.log10(0.5 * np.asarray(time_psd) * (2 * np.pi * f_carrier) ** 2)


def edge_psd(sigma, f_ref):
    """Excess time PSD of independent edges of rms sigma at f_ref, over 0 to f_ref/2."""
    return 2 * sigma ** 2 / f_ref


# ring benches

def _int_ring_group(device):
    if re.fullmatch(r"xring\.x[np][il]3", device):
        return "local"
    if device.startswith("xring."):
        return "int_ring_mirror"
    if device.startswith("xbias."):
        return "int_ring_bias"
    return None


def _main_ring_group(device):
    for prefix, group in (("xring.", "local"), ("xv2i.", "v2i"), ("xfilt_", "filter"),
                          ("xbias.", "other_bias")):
        if device.startswith(prefix):
            return group
    return None


# The integrating ring's probe runs measure a frequency only and take 100 steps a cycle.
# The main ring's runs are left as they were: its kick steps sit in a slow period ripple
# of the control chain, so any change to its kick run redraws that ripple into the
# sensitivity and moves its shared sources by 10 to 60 %.
RINGS = {
    "int_ring": dict(isf="isf_int_ring.sp", noise="noise_int_ring.sp", kicked="v(xring.s3)",
                     held=["v(xring.s1)", "v(xring.s2)", "v(xring.s3)", "v(xring.s4)", "v(xring.s5)"],
                     supply="i(vring)", nodes=5, kicks=16, spacing=3, steps=200, charge=5e-15, width=0.4e-9, edge=50e-12,
                     start=(5e-9, 6), probe=0.2e-6, probe_steps=100, probe_cycles=8, group=_int_ring_group),
    "main_ring": dict(isf="isf_main_ring.sp", noise="noise_main_ring.sp", kicked="v(xring.p2)",
                      held=["v(xring.p1)", "v(xring.n1)", "v(xring.p2)", "v(xring.n2)", "v(outp)", "v(outn)"],
                      supply="i(vdd)", nodes=6, kicks=24, spacing=5, steps=200, charge=10e-15, width=16e-12, edge=8e-12,
                      start=(2e-9, 60e-9), probe=1e-6, probe_steps=200, probe_cycles=12,
                      group=_main_ring_group),
}
FROZEN_POINTS = 20
NOISE_DECADE_POINTS = 5


def ring_noise(name, rundir, prepared, period_guess, deck_params, log=print):
    """Kick transient, frozen bias points and .noise of one ring; returns its sensitivity and sources."""
    spec = RINGS[name]
    rundir = Path(rundir)
    start, settle = spec["start"]

    def kick_start(period):
        return start + (settle * period if isinstance(settle, int) else settle)

    # The probe runs come first and give the period, so the kicks walk
    # through the cycle in even steps.
    measured, f_probe = current_gain(rundir, prepared, spec, deck_params, period_guess,
                                     kick_start(period_guess))
    period = 1 / f_probe
    kick_period = (spec["spacing"] + 1 / spec["kicks"]) * period
    isf_dir = sim.prepare(rundir / "isf", *prepared)
    vdd = sim.corner_vdd(isf_dir)
    params = dict(deck_params, period=f"{period:.6g}", steps=spec["steps"], kicks=spec["kicks"],
                  kick_period=f"{kick_period:.6g}", kick_charge=spec["charge"],
                  kick_width=spec["width"], kick_edge=spec["edge"])
    deck = sim.write_deck(isf_dir, spec["isf"], (BENCHES / spec["isf"]).read_text(), params)
    values = sim.run(isf_dir, deck)
    if values.get("isf_done") != 1:
        raise JitterError(f"{name} kick run did not finish, see {isf_dir}")
    wave = measure.read_wrdata(isf_dir / "isf.txt", spec["held"] + [spec["supply"]])
    edges = measure.crossings(wave["time"], wave[spec["kicked"]], vdd / 2, rising=True)
    kicks = (kick_start(period) + np.arange(spec["kicks"]) * kick_period
             + spec["edge"] + spec["width"] / 2)
    x, g, period = isf_from_kicks(edges, kicks, spec["charge"])
    gaps = np.diff(np.concatenate([x, [x[0] + 1]]))
    if gaps.max() > 2.5 / spec["kicks"]:
        raise JitterError(f"{name}: kicks left a gap of {gaps.max():.3f} cycle, see {isf_dir}")

    settled = edges[edges < kick_start(1 / f_probe)]
    if settled.size < 2:
        raise JitterError(f"{name}: no full cycle before the first kick, see {isf_dir}")
    inside = (wave["time"] >= settled[0]) & (wave["time"] <= settled[-1])
    point_x, point_t = frozen_points(wave["time"], settled, FROZEN_POINTS)
    currents = []
    spectra = []
    frequency = None
    for j, when in enumerate(point_t):
        held = {f"v{k + 1}": f"{np.interp(when, wave['time'], wave[node]):.6f}"
                for k, node in enumerate(spec["held"])}
        point_dir = sim.prepare(rundir / f"noise{j:02d}", *prepared)
        params = dict(deck_params, points=NOISE_DECADE_POINTS, **held)
        deck = sim.write_deck(point_dir, spec["noise"], (BENCHES / spec["noise"]).read_text(), params)
        values = sim.run(point_dir, deck)
        if values.get("noise_done") != 1 or "held_current" not in values:
            raise JitterError(f"{name}: noise run {j} printed no held current, see {point_dir}")
        freq, totals, flicker = device_noise(point_dir / "noise.raw")
        if frequency is not None and not np.allclose(freq, frequency):
            raise JitterError(f"{name}: noise runs differ in their frequencies")
        frequency = freq
        currents.append(values["held_current"])
        spectra.append((totals, flicker))
    f0 = 1 / period
    devices = {}
    sources = ring_phase_noise(x, g, point_x, np.array(currents), spectra, frequency, f0,
                               spec["nodes"], spec["group"], per_device=devices)

    # Shared sources move every stage current together, so they are scaled to
    # the ring's measured d ln f / d ln I. The kicked nodes alone see only part
    # of it where internal nodes (the main ring's shared starver nodes) hold
    # a share of the state.
    check = current_sensitivity(x, g, point_x, currents, f0, spec["nodes"])
    if not 0.05 < check < 2 or not 0.2 < measured < 5:
        raise JitterError(f"{name}: d ln f / d ln I is {measured:.3g} measured and {check:.3g} "
                          f"from the kicks, see {rundir}")
    for group in sources:
        if not group.startswith("local"):
            sources[group] = sources[group] * (measured / check) ** 2
    at = int(np.argmin(np.abs(np.log(frequency / 100e3))))
    ranked = sorted(devices, key=lambda d: -devices[d][at])[:6]
    log(f"{name}: largest slow sources at 100 kHz (dBc/Hz): "
        + ", ".join(f"{d} {10 * np.log10(devices[d][at] / 2):.1f}" for d in ranked))
    return {
        "f0": f0, "isf_x": x, "isf_g": g, "point_x": point_x, "currents": np.array(currents),
        "frequency": frequency, "sources": sources,
        "isf_sum_check": check, "dlnf_dlni": measured,
        "supply_current": -float(np.mean(wave[spec["supply"]][inside])),
    }



def current_gain(rundir, prepared, spec, deck_params, period, kick_start):
    """d ln f / d ln I of a ring and its mean frequency, from two runs with a
    small current drawn from its bias or control line, one of each sign."""
    cycles = spec["probe_cycles"]

    def probe(sign):
        rundir_probe = sim.prepare(Path(rundir) / f"probe{'+' if sign > 0 else '-'}", *prepared)
        params = dict(deck_params, period=f"{period:.6g}", steps=spec["probe_steps"], kicks=2, kick_charge=0,
                      kick_period=f"{cycles / 2 * period:.6g}", probe=sign * spec["probe"])
        deck = sim.write_deck(rundir_probe, spec["isf"], (BENCHES / spec["isf"]).read_text(), params)
        sim.run(rundir_probe, deck)
        wave = measure.read_wrdata(rundir_probe / "isf.txt", [spec["kicked"], spec["supply"]])
        vdd = sim.corner_vdd(rundir_probe)
        edges = measure.crossings(wave["time"], wave[spec["kicked"]], vdd / 2, rising=True)
        edges = edges[edges > kick_start]
        if edges.size < cycles // 2:
            raise JitterError(f"probe run in {rundir_probe} has too few edges")
        inside = (wave["time"] >= edges[0]) & (wave["time"] <= edges[-1])
        return (edges.size - 1) / (edges[-1] - edges[0]), -np.mean(wave[spec["supply"]][inside])

    with ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.submit(probe, -1), pool.submit(probe, 1)
        (f_low, i_low), (f_high, i_high) = low.result(), high.result()
    if i_high == i_low:
        raise JitterError("the probe did not move the supply current")
    return math.log(f_high / f_low) / math.log(i_high / i_low), math.sqrt(f_low * f_high)


# budget

def line_psd(ring, frequency, delay, bias_weight=1.0):
    """Edge time PSD of the delay line, taken as one ring period of the same stage.

    White noise gives the ring's period jitter on each edge. Slow noise moves
    the delay by its fractional frequency noise times the delay, and is not
    integrated as in the ring.
    """
    white = loglog_interp(frequency, ring["frequency"], ring["sources"]["local_white"]) * frequency ** 2
    period_variance = white / (2 * ring["f0"] ** 3)
    slow = sum(loglog_interp(frequency, ring["frequency"], ring["sources"][key])
               for key in ("local_flicker", "int_ring_mirror") if key in ring["sources"])
    if "int_ring_bias" in ring["sources"]:
        slow = slow + bias_weight * loglog_interp(frequency, ring["frequency"], ring["sources"]["int_ring_bias"])
    return edge_psd(np.sqrt(period_variance), 1 / delay) + delay ** 2 * (frequency / ring["f0"]) ** 2 * slow


def contributions(ring, main, p, frequency, bias_filter_hz=None, reference_dbc=REFERENCE_FLOOR_DBC,
                  edge_jitter=None):
    """Output edge time PSD (s^2/Hz) of each source, each through its own transfer."""
    edge_jitter = dict(EDGE_JITTER_S, **(edge_jitter or {}))
    h = transfers(frequency, p)

    def ring_time(result, *keys):
        total = sum(loglog_interp(frequency, result["frequency"], result["sources"][key])
                    for key in keys if key in result["sources"])
        return phase_to_time(total, result["f0"])

    bias_weight = 1 / (1 + (frequency / bias_filter_hz) ** 2) if bias_filter_hz else 1.0
    bias = ring_time(ring, "int_ring_bias") * bias_weight
    reference = phase_to_time(2 * 10 ** (reference_dbc / 10), p["f_ref"]) * np.ones_like(frequency)
    main_side = sum(edge_psd(edge_jitter[key], p["f_ref"]) for key in ("main_pfd", "pulse_gen", "divider"))
    return {
        "int_ring": ring_time(ring, "local_white", "local_flicker") * h["pfd2"],
        "int_ring_mirror": ring_time(ring, "int_ring_mirror") * h["pfd2"],
        "int_ring_bias": bias * h["pfd2"],
        "line": line_psd(ring, frequency, 1 / p["f_ref"], bias_weight) * h["pfd2"],
        "v2i_filter": ring_time(main, "v2i", "filter") * h["oscillator"],
        "main_ring": ring_time(main, "local_white", "local_flicker") * h["oscillator"],
        "other_bias": ring_time(main, "other_bias") * h["oscillator"],
        "detectors": main_side * h["main_pfd"] + edge_psd(edge_jitter["pfd2"], p["f_ref"]) * h["pfd2"],
        "reference": reference * h["reference"],
    }


def summarize(ring, main, p, bias_filter_hz=3e3):
    """Figures of the estimate, name to value."""
    grid = band_grid()
    parts = contributions(ring, main, p, grid)
    figures = {f"jitter_{name}_ps": rms_jitter(grid, psd) * 1e12 for name, psd in parts.items()}
    figures["jitter_rms_ps"] = rms_jitter(grid, sum(parts.values())) * 1e12
    filtered = contributions(ring, main, p, grid, bias_filter_hz=bias_filter_hz)
    figures["jitter_rms_bias_filtered_ps"] = rms_jitter(grid, sum(filtered.values())) * 1e12
    figures["jitter_int_ring_bias_filtered_ps"] = rms_jitter(grid, filtered["int_ring_bias"]) * 1e12

    offsets = np.array([10e3, 100e3, 1e6])
    for key, total in (("int_ring_stages", ("local_white", "local_flicker")),
                       ("int_ring_mirror", ("int_ring_mirror",)), ("int_ring_bias", ("int_ring_bias",))):
        s_phi = sum(loglog_interp(offsets, ring["frequency"], ring["sources"][k]) for k in total)
        for offset, value in zip(("10k", "100k", "1m"), 10 * np.log10(s_phi / 2)):
            figures[f"{key}_pn_{offset}_dbc"] = value
    s_phi = sum(loglog_interp(offsets, main["frequency"], main["sources"][k])
                for k in ("local_white", "local_flicker"))
    figures["main_ring_pn_1m_dbc"] = 10 * np.log10(s_phi[2] / 2)

    figures["int_ring_mhz"] = ring["f0"] / 1e6
    figures["main_ring_mhz"] = main["f0"] / 1e6
    figures["int_ring_supply_ua"] = ring["supply_current"] * 1e6
    figures["main_ring_supply_ua"] = main["supply_current"] * 1e6
    figures["int_ring_isf_sum_check"] = ring["isf_sum_check"]
    figures["main_ring_isf_sum_check"] = main["isf_sum_check"]
    figures["int_ring_dlnf_dlni"] = ring["dlnf_dlni"]
    figures["main_ring_dlnf_dlni"] = main["dlnf_dlni"]
    figures["crossover_mhz"] = crossover(p) / 1e6
    figures["in_band_factor"] = 1 / (p["k_s"] * p["r_d"])
    # The stages' noise falls as 1/P when every device and capacitor is scaled up together.
    # The scale leaves out the mirror, whose noise a filter on its gate line can remove.
    scale = (figures["jitter_int_ring_ps"] / BUDGET_PS["int_ring"]) ** 2
    figures["int_ring_scale_for_budget"] = scale
    figures["int_ring_supply_for_budget_ua"] = scale * figures["int_ring_supply_ua"]
    return figures, parts



def estimate(presets, rundir, prepared, log=print, bias_filter_hz=3e3):
    """Run both rings' benches at the corner and return the figures and the spectra."""
    p = loop_parameters(presets)
    rundir = Path(rundir)
    f_out = p["ratio"] * p["f_ref"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        ring = pool.submit(ring_noise, "int_ring", rundir / "int_ring", prepared, 1 / p["f_ref"],
                           dict(trim=int(presets.get("preset_trim", 128)),
                                fine=int(presets.get("preset_fine", 32))), log=log)
        main = pool.submit(ring_noise, "main_ring", rundir / "main_ring", prepared, 1 / f_out,
                           dict(band=int(presets.get("preset_band", 4))), log=log)
        ring, main = ring.result(), main.result()
    figures, parts = summarize(ring, main, p, bias_filter_hz)
    spectra = {"frequency": band_grid().tolist(), "f_out": f_out,
               "output_dbc": {name: dbc(psd, f_out).tolist() for name, psd in parts.items()},
               "int_ring": saved(ring), "main_ring": saved(main)}
    (rundir / "spectra.json").write_text(json.dumps(spectra))
    return figures


def saved(result):
    return {key: (value.tolist() if isinstance(value, np.ndarray) else
                  {k: v.tolist() for k, v in value.items()} if isinstance(value, dict) else value)
            for key, value in result.items()}


def restored(result):
    return {key: (np.asarray(value) if isinstance(value, list) else
                  {k: np.asarray(v) for k, v in value.items()} if isinstance(value, dict) else value)
            for key, value in result.items()}


def read_spectra(path):
    """Ring results saved by an earlier run, to refer them through another loop."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"spectra file {path} is missing")
    try:
        data = json.loads(path.read_text())
        return restored(data["int_ring"]), restored(data["main_ring"])
    except (json.JSONDecodeError, KeyError, TypeError) as err:
        raise JitterError(f"spectra file {path} is garbled: {err}") from None


def read_presets(path):
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"parameter file {path} is missing")
    try:
        presets = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise JitterError(f"parameter file {path} is not JSON: {err}") from None
    if not isinstance(presets, dict):
        raise JitterError(f"parameter file {path} is not a table of figures")
    return presets


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default=str(PRESETS), help="loop parameter file (JSON)")
    parser.add_argument("--corner", choices=sorted(sim.HAND_CORNERS), help="corner for a run by hand")
    parser.add_argument("--dir", default="build/jitter", help="run folder")
    parser.add_argument("--bias-filter-hz", type=float, default=3e3,
                        help="corner of the bias low-pass assumed for the filtered figure")
    parser.add_argument("--from", dest="saved", help="spectra.json of an earlier run: no simulation")
    args = parser.parse_args(argv)

    presets = read_presets(args.params)
    if args.saved:
        ring, main_ring = read_spectra(args.saved)
        figures, _ = summarize(ring, main_ring, loop_parameters(presets), args.bias_filter_hz)
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        return 0
    if args.corner:
        prepared = (sim.hand_header(args.corner), sim.hand_cells())
    else:
        prepared = (None, None)
    start = cpu_seconds()
    figures = estimate(presets, args.dir, prepared, log=lambda text: print(text, file=sys.stderr),
                       bias_filter_hz=args.bias_filter_hz)
    figures["jitter_cpu_s"] = cpu_seconds() - start
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
