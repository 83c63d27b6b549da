import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import jitter  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# impulse sensitivity

def kicked_edges(sensitivity, period=20e-9, charge=5e-15, kicks=40, spacing=4, drift=0.0):
    """Rising edges of an ideal ring kicked once every spacing cycles, and the kick times.

    Each kick moves every later edge by -sensitivity(x) q T / (2 pi). The first
    edge after a kick gets an extra disturbance that dies out by the next one.
    """
    count = (kicks + 2) * spacing + 4
    n = np.arange(count)
    edges = 3e-9 + n * period + drift * n ** 2
    times = 3e-9 + period * (2 + np.arange(kicks) * (spacing + 1 / kicks) + 0.3)
    for t in times:
        later = edges > t
        x = (t - edges[np.argmax(later) - 1]) / period
        edges[later] -= sensitivity(x) * charge * period / (2 * np.pi)
        edges[np.argmax(later)] += 7e-12
    return edges, times


def test_isf_of_sine_like_waveform():
    def gamma(x):
        return 2e13 * np.sin(2 * np.pi * x)

    edges, kicks = kicked_edges(gamma, drift=1e-16)
    x, g, period = jitter.isf_from_kicks(edges, kicks, 5e-15)
    assert period == pytest.approx(20e-9, rel=1e-9)
    assert np.allclose(g, gamma(x), atol=2e13 * 1e-6)
    assert np.all(np.diff(x) > 0)


def test_kick_that_delays_edges_is_negative():
    edges, kicks = kicked_edges(lambda x: -3e13 + 0 * x)
    _, g, _ = jitter.isf_from_kicks(edges, kicks, 5e-15)
    assert np.allclose(g, -3e13, rtol=1e-6)


def test_isf_needs_settled_edges():
    edges, kicks = kicked_edges(lambda x: 0 * x)
    with pytest.raises(jitter.JitterError):
        jitter.isf_from_kicks(edges[:10], kicks, 5e-15)
    with pytest.raises(jitter.JitterError):
        jitter.isf_from_kicks(edges, kicks, 0)



@pytest.mark.parametrize("name", sorted(jitter.RINGS))
def test_kick_counts_of_each_ring_leave_a_fit(name):
    spec = jitter.RINGS[name]
    # a tenth of a radian per kick at most
    peak = 0.1 / spec["charge"]

    def gamma(x):
        return peak * (np.sin(2 * np.pi * x) + 0.25)

    edges, kicks = kicked_edges(gamma, charge=spec["charge"], kicks=spec["kicks"], spacing=spec["spacing"])
    x, g, _ = jitter.isf_from_kicks(edges, kicks, spec["charge"])
    assert x.size == spec["kicks"]
    assert np.allclose(g, gamma(x), atol=peak * 1e-6)
    assert np.diff(np.concatenate([x, [x[0] + 1]])).max() < 2.5 / spec["kicks"]


# ring phase noise

def point_spectra(points, white, flicker_at_1k, frequency, device="xring.xni3"):
    flicker = flicker_at_1k * 1e3 / frequency
    return [({device: white + flicker}, {device: flicker}) for _ in range(points)]


def local(device):
    return "local" if device.startswith("xring.") else "bias"


def test_white_noise_goes_in_through_gamma_rms():
    frequency = np.array([1e3, 1e6, 50e6])
    x = np.arange(200) / 200
    g0 = 1e12
    spectra = point_spectra(x.size, 4e-24, 0.0, frequency)
    sources = jitter.ring_phase_noise(x, g0 * np.sin(2 * np.pi * x), x, np.ones(x.size),
                                      spectra, frequency, 50e6, 5, local)
    expected = 5 * g0 ** 2 / 2 * 4e-24 / (2 * np.pi * frequency) ** 2
    assert np.allclose(sources["local_white"], expected, rtol=1e-9)
    assert np.allclose(sources["local_flicker"], 0)


def test_flicker_goes_in_through_effective_gamma_dc():
    frequency = np.array([1e3, 1e4, 50e6])
    x = np.arange(100) / 100
    g = np.where(x < 0.5, 2e12, -2e12)
    currents = np.where(x < 0.5, 1e-5, -1e-5)
    spectra = point_spectra(x.size, 0.0, 1e-22, frequency)
    sources = jitter.ring_phase_noise(x, g, x, currents, spectra, frequency, 50e6, 5, local)
    expected = 5 * (2e12) ** 2 * 1e-22 * 1e3 / frequency / (2 * np.pi * frequency) ** 2
    assert np.allclose(sources["local_flicker"], expected, rtol=1e-9)


def test_shared_source_adds_coherently_over_nodes():
    frequency = np.array([1e3, 1e6, 50e6])
    x = np.arange(50) / 50
    spectra = point_spectra(x.size, 1e-24, 0.0, frequency, device="xbias.xmn1")
    sources = jitter.ring_phase_noise(x, 1e12 * np.ones(x.size), x, np.ones(x.size),
                                      spectra, frequency, 50e6, 5, local)
    assert np.allclose(sources["bias"], 25 * 1e24 * 1e-24 / (2 * np.pi * frequency) ** 2)


def test_phase_psd_matches_a_random_walk():
    """Integrate dphi = g(t) i dt for sampled white noise and compare the phase
    variance after tau with 2 pi^2 h tau, where S_phi(f) = h / f^2 one-sided."""
    rng = np.random.default_rng(7)
    steps, paths, fs = 2000, 2000, 1e10
    psd = 1e-22
    t = np.arange(steps) / fs
    g = 3e12 * np.sin(2 * np.pi * 50e6 * t)
    current = rng.normal(0, math.sqrt(psd * fs / 2), (paths, steps))
    phase = (current * g).sum(axis=1) / fs
    frequency = np.array([1e5])
    x = np.arange(64) / 64
    sources = jitter.ring_phase_noise(x, 3e12 * np.sin(2 * np.pi * x), x, np.ones(x.size),
                                      point_spectra(x.size, psd, 0.0, np.array([50e6])),
                                      np.array([50e6]), 50e6, 1, local)
    h = sources["local_white"][0] * 50e6 ** 2
    assert np.var(phase) == pytest.approx(2 * math.pi ** 2 * h * steps / fs, rel=0.1)
    del frequency


def test_current_sensitivity():
    x = np.arange(100) / 100
    g = np.where(x < 0.5, 1e12, -1e12)
    currents = np.where(x < 0.5, 2e-5, -2e-5)
    value = jitter.current_sensitivity(x, g, x, currents, 50e6, 5)
    assert value == pytest.approx(5 * 1e12 * 2e-5 / (2 * math.pi * 50e6))


# integration

def test_flat_spectrum_gives_known_jitter():
    frequency = jitter.band_grid()
    level = -100.0
    f_out = 0.6e9
    psd = 2 * 10 ** (level / 10) / (2 * math.pi * f_out) ** 2 * np.ones_like(frequency)
    expected = math.sqrt(2e-10 * (25e6 - 10e3)) / (2 * math.pi * f_out)
    assert jitter.rms_jitter(frequency, psd) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(18.75e-12, rel=1e-3)
    assert np.allclose(jitter.dbc(psd, f_out), level)


def test_falling_spectrum_integrates_in_band_only():
    frequency = np.geomspace(1e3, 1e8, 20001)
    psd = 1e-20 / frequency ** 2
    expected = math.sqrt(1e-20 * (1 / 10e3 - 1 / 25e6))
    assert jitter.rms_jitter(frequency, psd) == pytest.approx(expected, rel=1e-3)


def test_spectrum_must_cover_band():
    frequency = np.geomspace(20e3, 25e6, 10)
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(frequency, np.ones(10))
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(jitter.band_grid(), -np.ones(jitter.GRID_POINTS))


def test_edge_jitter_psd():
    frequency = np.linspace(0, 25e6, 1001)
    psd = jitter.edge_psd(1e-12, 50e6) * np.ones_like(frequency)
    assert jitter.rms_jitter(frequency, psd, band=(0, 25e6)) == pytest.approx(1e-12)


# loop

def plain_loop(**changes):
    presets = {"k_t_mhz_per_ns": 6.0, "r_i": 1e-9, "r_d": 0.9, "preset_code": 5,
               "filter_pole1_mhz": 1e9, "filter_pole2_mhz": 1e9, "loop_latency_ns": 1e-9}
    presets.update(changes)
    return jitter.loop_parameters(presets)


def test_first_order_loop_crosses_where_expected():
    p = plain_loop()
    k_s = 6 / 8
    f_c = 6e15 * k_s * 0.9 / (2 * math.pi * 12 * 50e6)
    assert jitter.crossover(p) == pytest.approx(f_c, rel=1e-6)
    h = jitter.transfers(np.array([f_c]), p)
    assert h["oscillator"][0] == pytest.approx(0.5, rel=1e-4)
    assert h["main_pfd"][0] == pytest.approx(0.5, rel=1e-4)
    assert h["pfd2"][0] == pytest.approx(0.5 / (k_s * 0.9) ** 2, rel=1e-4)


def test_integral_path_sets_the_zero():
    p = plain_loop(r_i=0.9 * 0.028, filter_pole1_mhz=1e9)
    zero = 0.028 * 50e6 / (2 * math.pi)
    loop = jitter.open_loop(np.array([zero]), p)
    slope_only = jitter.open_loop(np.array([zero]), plain_loop())
    assert abs(loop[0] / slope_only[0]) == pytest.approx(math.sqrt(2), rel=1e-4)
    s = 2j * math.pi * np.array([zero / 100])
    assert abs(jitter.steering(s, p)[0]) == pytest.approx(6 / 8 * 0.9 * 100, rel=1e-3)


def test_pfd2_sources_below_the_zero_see_the_ring_gain():
    p = jitter.loop_parameters(json.loads((Path(jitter.PRESETS)).read_text()))
    f = np.array([10e3])
    h = jitter.transfers(f, p)
    factor = 1 / abs(jitter.steering(2j * math.pi * f, p)[0])
    assert math.sqrt(h["pfd2"][0]) == pytest.approx(factor * math.sqrt(h["main_pfd"][0]), rel=1e-9)
    assert factor == pytest.approx(2 * math.pi * 10e3 / (p["k_s"] * p["r_i"] * 50e6), rel=0.05)


def test_loop_parameters_take_mean_of_signs():
    p = jitter.loop_parameters({"k_t_mhz_per_ns": 6, "r_i": 0.02, "r_d_up": 0.4, "r_d_dn": 0.2,
                                "preset_code": 3, "filter_pole1_mhz": 8, "filter_pole2_mhz": 16})
    assert p["r_d"] == pytest.approx(0.3)
    assert p["k_s"] == pytest.approx(0.5)
    assert p["k_t"] == pytest.approx(6e15)


def test_loop_parameters_missing_or_bad():
    with pytest.raises(jitter.JitterError):
        jitter.loop_parameters({"k_t_mhz_per_ns": 6, "r_i": 0.02, "preset_code": 3,
                                "filter_pole1_mhz": 8, "filter_pole2_mhz": 16})
    with pytest.raises(jitter.JitterError):
        plain_loop(r_d=-0.9)


def test_presets_file_garbled_or_missing(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.read_presets(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{k_t_mhz_per_ns: 6")
    with pytest.raises(jitter.JitterError):
        jitter.read_presets(bad)


# raw files

def test_device_noise_from_raw():
    freq, totals, flicker = jitter.device_noise(CASES / "noise_point_raw.txt")
    assert np.allclose(freq, [1e3, 1e6])
    assert set(totals) == {"xring.xni3", "xfilt_p.xr1"}
    assert totals["xring.xni3"] == pytest.approx([25e-24, 16e-24])
    assert flicker["xring.xni3"] == pytest.approx([9e-24, 0])
    assert flicker["xfilt_p.xr1"] == pytest.approx([1e-24, 0])


def test_raw_file_garbled_or_missing(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(tmp_path / "none.raw")
    text = (CASES / "noise_point_raw.txt").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(short)
    bad = tmp_path / "bad.raw"
    bad.write_text(text.replace("4.0e-12", "four", 1))
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(bad)


# routing of each source

def flat_ring(f0, groups):
    frequency = np.geomspace(100, 1e9, 36)
    return {"frequency": frequency, "f0": f0,
            "sources": {name: level * np.ones_like(frequency) for name, level in groups.items()}}


def test_each_source_takes_its_own_transfer():
    p = jitter.loop_parameters(json.loads(Path(jitter.PRESETS).read_text()))
    ring = flat_ring(50e6, {"local_white": 1e-10, "local_flicker": 0.0, "int_ring_mirror": 0.0,
                            "int_ring_bias": 3e-10})
    main = flat_ring(600e6, {"local_white": 2e-10, "local_flicker": 0.0, "v2i": 0.0, "filter": 0.0,
                             "other_bias": 0.0})
    frequency = np.array([1e4, 1e5, 1e6, 1e7])
    parts = jitter.contributions(ring, main, p, frequency)
    h = jitter.transfers(frequency, p)
    assert np.allclose(parts["int_ring"], 1e-10 / (2 * np.pi * 50e6) ** 2 * h["pfd2"])
    assert np.allclose(parts["int_ring_bias"], 3e-10 / (2 * np.pi * 50e6) ** 2 * h["pfd2"])
    assert np.allclose(parts["main_ring"], 2e-10 / (2 * np.pi * 600e6) ** 2 * h["oscillator"])
    filtered = jitter.contributions(ring, main, p, frequency, bias_filter_hz=1e4)
    assert filtered["int_ring_bias"][0] == pytest.approx(parts["int_ring_bias"][0] / 2)
    assert filtered["int_ring"][0] == pytest.approx(parts["int_ring"][0])
