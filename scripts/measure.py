"""Edge, phase-error, spur and power measurements of the loop benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the requested names plus 'time'.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file {path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"waveform file {path} holds no data")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise MeasureError(f"waveform file {path} has no vector names")
    columns = [h.lower() for h in header]
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as err:
        raise MeasureError(f"waveform file {path} has an unreadable line: {err}") from None
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise MeasureError(f"waveform file {path} has rows of the wrong width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"waveform file {path} holds NaN or infinite values")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"waveform file {path} has time going backwards")
    # wrdata prints ten digits, so two time points closer than that read equal
    data = data[np.concatenate([[True], steps > 0])]
    out = {"time": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"waveform file {path} has no vector {name}")
        out[name] = data[:, columns.index(key)]
    return out


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def first_pulse(time, up, dn, level, after):
    """Start and width of the first UP or DN pulse that rises after the time after.

    Of a tri-state detector's two outputs the one that rises first carries the
    phase error, so its width is taken. A pulse that never ends has infinite width.
    """
    time = np.asarray(time, dtype=float)
    found = []
    for name, value in (("up", up), ("dn", dn)):
        value = np.asarray(value, dtype=float)
        if time.shape != value.shape or time.size < 2:
            raise MeasureError(f"{name} and time must be equal arrays of two points or more")
        if after < time[0] or after >= time[-1]:
            raise MeasureError(f"time {after} lies outside the waveform")
        if np.interp(after, time, value) >= level:
            raise MeasureError(f"{name} is already high at {after}")
        rises = crossings(time, value, level, rising=True)
        falls = crossings(time, value, level, rising=False)
        rises = rises[rises > after]
        if rises.size:
            ends = falls[falls > rises[0]]
            found.append((rises[0], ends[0] - rises[0] if ends.size else math.inf))
    if not found:
        raise MeasureError(f"no UP or DN pulse after {after}")
    return min(found)


def duty_cycles(rises, falls):
    """High fraction of each whole cycle, from one rising edge to the next."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges, so no whole cycle")
    duties = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the cycle from {start:.4g} s")
        duties.append((inside[0] - start) / (end - start))
    return np.array(duties)


def phase_errors(ref_edges, div_edges, period):
    """Phase error of each divider edge against the nearest reference edge.

    Positive when the divider edge comes after the reference edge (output slow).
    Returns (times of the reference edges, errors), both in seconds.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no reference or divider edges")
    times, errors = [], []
    for edge in div_edges:
        nearest = ref_edges[np.argmin(np.abs(ref_edges - edge))]
        error = edge - nearest
        if abs(error) <= period / 2:
            times.append(nearest)
            errors.append(error)
    return np.array(times), np.array(errors)


def lock_figures(ref_edges, times, errors, start, stop, window=100e-12):
    """Lock verdict over [start, stop]: every reference edge there has its divider
    edge, and every error stays within window of the mean error.

    times and errors are those of phase_errors. Returns dict with locked (0 or 1),
    mean_s, deviation_s (the worst distance from the mean) and edges.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if stop <= start:
        raise MeasureError("empty lock interval")
    expected = int(np.count_nonzero((ref_edges >= start) & (ref_edges <= stop)))
    inside = (times >= start) & (times <= stop)
    count = int(np.count_nonzero(inside))
    if count == 0 or expected == 0:
        return {"locked": 0, "mean_s": math.nan, "deviation_s": math.inf, "edges": count}
    part = errors[inside]
    mean = float(np.mean(part))
    deviation = float(np.max(np.abs(part - mean)))
    locked = int(count == expected and deviation <= window)
    return {"locked": locked, "mean_s": mean, "deviation_s": deviation, "edges": count}


def settling_time(times, errors, final_mean, window=100e-12):
    """Time of the last reference edge at which the error was outside window of final_mean."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    outside = np.nonzero(np.abs(errors - final_mean) > window)[0]
    if outside.size == 0:
        return float(times[0]) if times.size else math.nan
    return float(times[outside[-1]])


def spur_dbc(edges, f_ref, start, stop):
    """Reference spur of an output clock from its rising-edge times.

    The edge times in [start, stop] are fitted to a straight line plus a sine and
    cosine at f_ref. The sine's amplitude A in seconds is a phase modulation of
    2 pi A / T_out radians, whose first sidebands lie beta/2 below the carrier.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    cycles = (stop - start) * f_ref
    if edges.size < 8 or edges.size < 4 * cycles:
        raise MeasureError(f"too few output edges ({edges.size}) for a spur over {cycles:.1f} reference cycles")
    count = np.arange(edges.size, dtype=float)
    omega = 2 * math.pi * f_ref
    basis = np.column_stack([np.ones_like(count), count, np.cos(omega * edges), np.sin(omega * edges)])
    solution, *_ = np.linalg.lstsq(basis, edges, rcond=None)
    period = solution[1]
    amplitude = math.hypot(solution[2], solution[3])
    beta = 2 * math.pi * amplitude / period
    if beta <= 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def average_power(time, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the current drawn from vdd (positive into the IP)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasureError("power interval lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few points in the power interval")
    t, i = time[inside], current[inside]
    return vdd * float(np.trapezoid(i, t) / (t[-1] - t[0]))
