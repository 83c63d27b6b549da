import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model  # noqa: E402
import params as block_params  # noqa: E402


def second_order(freqs, fn, zeta):
    """Type-2 PLL response (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    s = 2j * math.pi * np.asarray(freqs)
    wn = 2 * math.pi * fn
    return (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)


def bandwidth_formula(fn, zeta):
    a = 1 + 2 * zeta ** 2
    return fn * math.sqrt(a + math.sqrt(a ** 2 + 1))


def test_bandwidth_known_answer():
    freqs = np.logspace(4, 8, 3000)
    figures = model.response_figures(freqs, second_order(freqs, 1e6, 0.707))
    assert figures["bandwidth_hz"] == pytest.approx(bandwidth_formula(1e6, 0.707), rel=2e-3)
    # a factor of 2 in the natural frequency moves the bandwidth by 2
    double = model.response_figures(freqs, second_order(freqs, 2e6, 0.707))
    assert double["bandwidth_hz"] / figures["bandwidth_hz"] == pytest.approx(2.0, rel=5e-3)


def test_peaking_known_answer():
    # |H|^2 = (1 + 4 z^2 x) / ((1 - x)^2 + 4 z^2 x) with x = (w/wn)^2 peaks at
    # x = (sqrt(1 + 8 z^2) - 1) / (4 z^2): 3.33 dB for z = 0.5
    zeta = 0.5
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    expected = 10 * math.log10((1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x))
    assert expected == pytest.approx(3.334, abs=1e-3)
    coarse = np.logspace(4, 8, 4000)
    figures = model.response_figures(coarse, second_order(coarse, 1e6, 0.5))
    assert figures["peaking_db"] == pytest.approx(expected, abs=0.01)
    # heavier damping peaks less
    damped = model.response_figures(coarse, second_order(coarse, 1e6, 1.0))
    assert damped["peaking_db"] < figures["peaking_db"] - 1


def test_response_rejects_bad_input():
    freqs = np.logspace(5, 7, 50)
    gains = second_order(freqs, 1e6, 0.7)
    with pytest.raises(model.ModelError):
        model.response_figures(freqs[::-1], gains[::-1])
    with pytest.raises(model.ModelError):
        model.response_figures(freqs[:10], gains[:10])  # never reaches -3 dB
    broken = gains.copy()
    broken[3] = np.nan
    with pytest.raises(model.ModelError):
        model.response_figures(freqs, broken)


def modulated_edges(count, period, amplitude, frequency, gain=1.0, shift_deg=0.0, start=0.0):
    k = np.arange(count)
    base = start + k * period
    phase = 2 * math.pi * frequency * base
    ref = base + amplitude * np.sin(phase)
    div = base + gain * amplitude * np.sin(phase + math.radians(shift_deg)) + 30e-12
    return ref, div


def test_pm_transfer_known_answer():
    ref, div = modulated_edges(2000, 20e-9, 100e-12, 1e6, gain=0.5, shift_deg=-30)
    h = model.pm_transfer(ref, div, 1e6, 2e-6, 38e-6)
    assert abs(h) == pytest.approx(0.5, rel=1e-3)
    assert math.degrees(cmath.phase(h)) == pytest.approx(-30, abs=0.2)
    # a swapped sign shows as a phase half a turn away
    ref, div = modulated_edges(2000, 20e-9, 100e-12, 1e6, gain=-0.5, shift_deg=-30)
    h = model.pm_transfer(ref, div, 1e6, 2e-6, 38e-6)
    assert math.degrees(cmath.phase(h)) == pytest.approx(150, abs=0.2)


def test_pm_transfer_needs_lock():
    ref, div = modulated_edges(2000, 20e-9, 100e-12, 1e6)
    with pytest.raises(model.ModelError):
        model.pm_transfer(ref, div[::2], 1e6, 2e-6, 38e-6)


def test_settle_known_answer():
    period = 20e-9
    times = np.arange(400) * period
    tau = 0.5e-6
    errors = 2e-9 * np.exp(-times / tau) + 40e-12
    settle, mean, swing = model.settle_figures(times, errors, 0.0, times[-1])
    expected = tau * math.log(2e-9 / 100e-12)
    assert settle == pytest.approx(expected, abs=period)
    assert mean == pytest.approx(40e-12, abs=1e-12)
    # twice the time constant takes twice as long
    slow, _, _ = model.settle_figures(times, 2e-9 * np.exp(-times / (2 * tau)) + 40e-12, 0.0, times[-1])
    assert slow == pytest.approx(2 * expected, abs=period)


def test_settle_never():
    times = np.arange(400) * 20e-9
    errors = 300e-12 * np.sin(2 * math.pi * times / 1e-6)
    settle, _, swing = model.settle_figures(times, errors, 0.0, times[-1])
    assert settle == math.inf
    assert swing == pytest.approx(600e-12, rel=0.01)


def test_worst_case_both_orders():
    assert model.worst_case({(6, 12): 1.0, (12, 6): 2.0}) == ((12, 6), 2.0)
    assert model.worst_case({(12, 6): 2.0, (6, 12): 1.0}) == ((12, 6), 2.0)
    assert model.worst_case({"a": 1.0, "b": math.inf}) == ("b", math.inf)
    with pytest.raises(model.ModelError):
        model.worst_case({})
    with pytest.raises(model.ModelError):
        model.worst_case({"a": math.nan})


def sampled_loop(gain, steps=200, start=2e-9):
    """Phase error of a sampled second-order loop after a phase step."""
    error, integral, out = [], 0.0, []
    phase = -start
    for _ in range(steps):
        e = -phase
        error.append(e)
        integral += 0.02 * gain * e
        phase += gain * 0.2 * e + integral
    return np.array(error)


def test_step_error_catches_gain_and_sign():
    reference = sampled_loop(1.0)
    assert model.step_error_pct(reference, reference) == pytest.approx(0.0, abs=1e-9)
    assert model.step_error_pct(sampled_loop(1.05), reference) < 20
    assert model.step_error_pct(sampled_loop(2.0), reference) > 20
    assert model.step_error_pct(sampled_loop(0.5), reference) > 20
    assert model.step_error_pct(-reference, reference) > 150


def test_step_error_rejects_bad_input():
    reference = sampled_loop(1.0)
    with pytest.raises(model.ModelError):
        model.step_error_pct(reference[:8], reference)
    broken = reference.copy()
    broken[5] = np.nan
    with pytest.raises(model.ModelError):
        model.step_error_pct(broken, reference)
    with pytest.raises(model.ModelError):
        model.step_error_pct(reference, reference, span=len(reference) + 1)


def test_read_edges(tmp_path):
    good = tmp_path / "good.edges"
    good.write_text("r 1.0\nd 1.5\nr 21.0\nd 21.5\n")
    ref, div = model.read_edges(good)
    assert ref.tolist() == pytest.approx([1e-9, 21e-9])
    assert div.tolist() == pytest.approx([1.5e-9, 21.5e-9])
    bad = tmp_path / "bad.edges"
    bad.write_text("r 1.0\nd one\n")
    with pytest.raises(model.ModelError):
        model.read_edges(bad)
    with pytest.raises(model.ModelError):
        model.read_edges(tmp_path / "missing.edges")
    only = tmp_path / "only.edges"
    only.write_text("r 1.0\nr 21.0\n")
    with pytest.raises(model.ModelError):
        model.read_edges(only)


EXAMPLE = Path(__file__).resolve().parent / "cases" / "model_params_example.txt"


def example_params():
    """Hand-written parameters near the revised plan's targets, not from a bench."""
    return block_params.read(EXAMPLE)


def test_loop_gain_crossover():
    params = example_params()
    code = 3
    crossover = model.crossover_hz(params, 12, code)
    assert abs(model.loop_gain(params, 12, code, [crossover])[0]) == pytest.approx(1.0, rel=1e-3)
    # proportional path: K_t k_s r_D / (2 pi N f_ref) with the filter and zero about it
    simple = 1.06e15 * 5.2 * 0.9 / (2 * math.pi * 12 * 50e6)
    assert crossover == pytest.approx(simple, rel=0.15)
    doubled = dict(params, kt_mhz_per_ns_n12=2.12, kt_mhz_per_ns_n6=1.06)
    assert model.crossover_hz(doubled, 12, code) > 1.6 * crossover
    # the code's own k_s, not code 5's
    assert model.crossover_hz(params, 12, 7) / crossover == pytest.approx(9.0 / 5.2, rel=0.15)


def test_gain_code_follows_gain():
    params = example_params()
    low = model.gain_code(params, 12)
    halved = dict(params, kt_mhz_per_ns_n12=0.53, kt_mhz_per_ns_n6=0.265)
    assert model.gain_code(halved, 12) > low


def test_band_and_center():
    params = example_params()
    band, center = model.band_and_center(params, 12)
    mid = params[f"band_{band}_mid_mhz"]
    assert mid * (1 + model.center_shift(params, center)) == pytest.approx(600.0, rel=2e-4)
    band6, _ = model.band_and_center(params, 6)
    assert params[f"band_{band6}_mid_mhz"] < mid


def test_whole_reference_transfer():
    # at k_s r_D about 5 the whole reference stays within 1 dB of the main loop in band
    params = example_params()
    freqs = np.logspace(4.5, 7.3, 600)
    main = model.response_figures(freqs, model.closed_loop(params, 12, 3, freqs))
    whole = model.response_figures(freqs, model.closed_loop_whole(params, 12, 3, freqs))
    assert 1.3e6 < whole["bandwidth_hz"] < 2.4e6
    assert whole["peaking_db"] < 0.9
    ratio = np.abs(model.closed_loop_whole(params, 12, 3, [1e6]) / model.closed_loop(params, 12, 3, [1e6]))[0]
    assert ratio == pytest.approx(1 - 1 / (5.2 * 0.9), abs=0.05)
    assert main["bandwidth_hz"] > whole["bandwidth_hz"]
    low = model.closed_loop_whole(params, 12, 3, [1e3])[0]
    assert abs(low) == pytest.approx(1.0, abs=0.01)


def test_sign_change_count():
    times = np.arange(40) * 20e-9
    # edge 5 still shows the error from before the step, edge 6 the step
    errors = np.where(np.arange(40) < 17, 1e-9, -1e-9)
    errors[5] = -0.1e-9
    assert model.sign_change_count(times, errors, 4.5 * 20e-9, +1) == 12
    # either sign of step counts the same way
    assert model.sign_change_count(times, -errors, 4.5 * 20e-9, -1) == 12
    # the sign of the step matters: a wrong sign never arms
    flat = np.where(np.arange(40) < 6, -0.1e-9, 1e-9)
    with pytest.raises(model.ModelError):
        model.sign_change_count(times, flat, 4.5 * 20e-9, -1)
    with pytest.raises(model.ModelError):
        model.sign_change_count(times, np.full(40, 1e-9), 0.0, +1)
    with pytest.raises(model.ModelError):
        model.sign_change_count(times, errors, 1.0, +1)
    with pytest.raises(model.ModelError):
        model.sign_change_count(times, errors, 4.5 * 20e-9, 0)


def test_trim_count_is_the_controllers_inclusive_count():
    times = np.arange(40) * 20e-9
    errors = np.where(np.arange(40) < 17, 1e-9, -1e-9)
    errors[5] = -0.1e-9
    # edges 5 to 17 with the flipped edge itself, as the controller counts
    assert model.trim_count(times, errors, 4.5 * 20e-9, +1) == 13
    assert model.trim_count(times, -errors, 4.5 * 20e-9, -1) == 13
    # counted against zero: a small offset before the step does not move it
    assert model.trim_count(times, errors + 50e-12, 4.5 * 20e-9, +1) == 13
    with pytest.raises(model.ModelError):
        model.trim_count(times, np.full(40, 1e-9), 4.5 * 20e-9, +1)


def test_code_at_count():
    counts = [15, 13.5, 12, 11, 10, 9, 8, 7]
    assert model.code_at_count(counts, 11) == pytest.approx(3)
    assert model.code_at_count(counts, 10.5) == pytest.approx(3.5)
    assert model.code_at_count(counts, 14.25) == pytest.approx(0.5)
    with pytest.raises(model.ModelError, match="outside"):
        model.code_at_count(counts, 16)
    with pytest.raises(model.ModelError):
        model.code_at_count([15, 13, 14, 11], 12)
    with pytest.raises(model.ModelError):
        model.code_at_count([15, math.nan, 12], 13)


def test_controller_code_clamps_at_both_ends():
    counts = [15, 13.5, 12, 11, 10, 9, 8, 7]
    assert model.controller_code(counts, 10.5) == (pytest.approx(3.5), False)
    assert model.controller_code(counts, 16) == (0.0, True)
    assert model.controller_code(counts, 6) == (7.0, True)
    assert model.controller_code(counts, 15) == (0.0, False)
    with pytest.raises(model.ModelError):
        model.controller_code([15, 13, 14, 11], 12)
    with pytest.raises(model.ModelError):
        model.controller_code(counts, math.nan)
    with pytest.raises(model.ModelError):
        model.controller_code([15], 12)


def test_controller_gain_sums(tmp_path):
    top = tmp_path / "spanlock_ctrl.sv"
    top.write_text("module m #(\n    parameter int GAIN_SUM_N6 = 85,\n    parameter int GAIN_SUM_N12 = 91,\n"
                   "    parameter int X = 1\n) ();\nendmodule\n")
    assert model.controller_gain_sums(top) == {6: 85, 12: 91}
    top.write_text("module m #(parameter int GAIN_SUM_N6 = 85) ();\nendmodule\n")
    with pytest.raises(model.ModelError, match="GAIN_SUM_N12"):
        model.controller_gain_sums(top)
    with pytest.raises(FileNotFoundError):
        model.controller_gain_sums(tmp_path / "missing.sv")
    # the project's own controller sets both once
    sums = model.controller_gain_sums(Path(model.ROOT) / "rtl" / "spanlock_ctrl.sv")
    assert set(sums) == {6, 12}


def test_check_counts():
    model.check_counts([14.5, 13, 12, 11, 10, 9, 8, 6.5])
    model.check_counts([14.5, 14.5, 12, 11, 10, 9, 8, 6.5])
    with pytest.raises(model.ModelError, match="rises from code 2 to 3"):
        model.check_counts([14.5, 13, 12, 12.5, 10, 9, 8, 6.5])
    with pytest.raises(model.ModelError, match="flat"):
        model.check_counts([8, 8, 8, 8, 7.5, 7.5, 7.5, 7.5])
    with pytest.raises(model.ModelError):
        model.check_counts([14.5, math.nan, 12, 11, 10, 9, 8, 6.5])
    with pytest.raises(model.ModelError):
        model.check_counts([14.5])


def test_target_count():
    crossovers = [1.0e6, 1.2e6, 1.5e6, 1.8e6]
    counts = [15, 13, 11, 9]
    assert model.target_count(crossovers, counts, 1.2e6) == pytest.approx(13)
    middle = model.target_count(crossovers, counts, math.sqrt(1.2e6 * 1.5e6))
    assert middle == pytest.approx(12)
    with pytest.raises(model.ModelError, match="no code"):
        model.target_count(crossovers, counts, 2.8e6)
    with pytest.raises(model.ModelError):
        model.target_count(crossovers[::-1], counts, 1.4e6)
    with pytest.raises(model.ModelError):
        model.target_count(crossovers, [15, 13, math.nan, 9], 1.4e6)


def test_testbench_reads_parameters(tmp_path):
    values = example_params()
    good = tmp_path / "good.txt"
    block_params.write(values, good)
    sim = model.Simulator("icarus", tmp_path / "sim")
    preset = model.presets(values, 12)
    figures, ref, div = sim.run("lock", good, **model.run_args(preset, stop_us=1.0))
    # 1 us at 50 MHz, the divider starting one period after the restart
    assert figures["ref_edges"] == 50
    assert 44 <= figures["div_edges"] <= 48
    assert figures["assert_failures"] == 0

    # a file without one value stops the testbench
    lines = [line for line in good.read_text().splitlines() if not line.startswith("r_d_dn ")]
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        sim.run("short", short, **model.run_args(preset, stop_us=1.0))


def test_phase_step_entry_point(tmp_path):
    values = example_params()
    nominal = tmp_path / "nominal.txt"
    block_params.write(values, nominal)
    doubled = tmp_path / "doubled.txt"
    block_params.write(dict(values, kt_mhz_per_ns_n6=6.0, kt_mhz_per_ns_n12=12.0), doubled)
    preset = model.presets(values, 12)

    times, errors = model.phase_step(nominal, preset, 2.0, stop_us=3.0, builddir=tmp_path / "a")
    assert times[0] == pytest.approx(40e-9, abs=1e-12)
    assert errors[0] == pytest.approx(2e-9, abs=5e-12)
    again_times, again = model.phase_step(nominal, preset, 2.0, stop_us=3.0, builddir=tmp_path / "b")
    assert model.step_error_pct(again, errors) == pytest.approx(0.0, abs=1e-6)

    # a loop gain twice as high, or the sign swapped, fails the 20 % limit
    _, fast = model.phase_step(doubled, preset, 2.0, stop_us=3.0, builddir=tmp_path / "c")
    assert model.step_error_pct(fast, errors) > 20
    assert model.step_error_pct(-errors, errors) > 150


def test_ring_transfer_below_the_zero():
    # well below the zero the ring's fractional offset reaches the output times T/(k_s r_I)
    params = example_params()
    code = 5
    value = model.ring_to_output(params, 12, code, [1e3])[0]
    assert abs(value) == pytest.approx(20e-9 / (6.8 * 0.04), rel=0.01)
    # a faster ring moves the divider edges earlier
    assert value.real < 0
    doubled = dict(params, r_i_up=0.08, r_i_dn=0.08)
    assert abs(model.ring_to_output(doubled, 12, code, [1e3])[0]) == pytest.approx(abs(value) / 2, rel=0.02)


def test_phase_step_agreement_with_itself(tmp_path):
    path = tmp_path / "p.txt"
    block_params.write(example_params(), path)
    preset = model.presets(example_params(), 12)
    times, errors = model.phase_step(path, preset, 1.5, first_periods=2, main_release_periods=1.5,
                                     stop_us=2.0, builddir=tmp_path / "a")
    start = 100e-9
    # a transistor run measures against ref_p, one buffer delay after the reference
    errors = errors - example_params()["ref_p_delay_ns"] * 1e-9
    pct, _, _ = model.phase_step_agreement(path, preset, times + start, errors, start, builddir=tmp_path / "b")
    # the rerun starts from the first error as measured, a few fs off the request
    assert pct < 1.0
    # a transistor run that settles at half the speed from the same first error does not agree
    slow = np.repeat(errors, 2)[:errors.size]
    pct, _, _ = model.phase_step_agreement(path, preset, times + start, slow, start, builddir=tmp_path / "c")
    assert pct > 20
    with pytest.raises(model.ModelError):
        model.phase_step_agreement(path, preset, times + start + 10e-9, errors, start, builddir=tmp_path / "d")


def test_jitter_presets_names():
    params = example_params()
    preset = model.presets(params, 12)
    presets = model.jitter_presets(params, preset)
    # the names scripts/jitter.py reads
    assert presets["k_t_mhz_per_ns"] == pytest.approx(1.06)
    assert presets["code"] == preset["code"]
    assert presets["k_s"] == pytest.approx([3.5, 4.0, 4.6, 5.2, 6.0, 6.8, 7.8, 9.0][preset["code"]])
    assert presets["ratio"] == 12
    assert presets["preset_band"] == preset["band"]
    for name in ("r_i_up", "r_i_dn", "r_d_up", "r_d_dn", "filter_pole1_mhz", "filter_pole2_mhz"):
        assert name in presets


LINE_TB = """`timescale 1ns / 1fs
module line_tb;
    import spanlock_params::*;
    string path;
    real su_ns, sd_ns, entered;
    logic su, sd, in, out;
    real ib;

    vcdl line (.ib, .trim(8'd128), .fine(6'd32), .su, .sd, .in, .out);

    initial begin
        su = 1'b0;
        sd = 1'b0;
        in = 1'b0;
        ib = 0.0;
        if (!$value$plusargs("params=%s", path) || spanlock_params::load(path) < 0) $fatal(1);
        if (!$value$plusargs("su_ns=%f", su_ns)) su_ns = 0.0;
        if (!$value$plusargs("sd_ns=%f", sd_ns)) sd_ns = 0.0;
        ib = spanlock_params::sink_ua;
        #1 in = 1'b1;
        entered = $realtime;
        #5;
        su = su_ns > 0.0;
        sd = sd_ns > 0.0;
        fork
            begin #(su_ns) su = 1'b0; end
            begin #(sd_ns) sd = 1'b0; end
        join_none
        @(posedge out);
        $display("delay_ns = %.6f", $realtime - entered);
        $finish;
    end
endmodule
"""


def line_delay(tmp_path, params_path, su_ns, sd_ns):
    bench = tmp_path / "line_tb.sv"
    bench.write_text(LINE_TB)
    image = tmp_path / "line_tb.vvp"
    if not image.exists():
        sources = [str(path) for path in model.core_sources()]
        subprocess.run(["iverilog", "-g2012", "-s", "line_tb", "-o", str(image), *sources, str(bench)], check=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+params={params_path}", f"+su_ns={su_ns}", f"+sd_ns={sd_ns}"],
                         capture_output=True, text=True, check=True)
    found = re.search(r"^delay_ns = (\S+)$", run.stdout, re.M)
    assert found, run.stdout
    return float(found.group(1))


def test_line_steering_known_answer(tmp_path):
    # unequal shares, so a swapped pair or a share counted twice shows
    values = dict(example_params(), r_d_up=0.8, r_d_dn=0.95)
    path = tmp_path / "p.txt"
    block_params.write(values, path)
    plain = values["d_over_t"] * 1e3 / (values["ring_f_mhz"] * (1 + values["ring_fine_step_ppm"] * 1e-6
                                                                  * (32 - values["ring_fine"] - values["ring_frac"])))
    assert line_delay(tmp_path, path, 0, 0) == pytest.approx(plain, abs=1e-5)
    assert line_delay(tmp_path, path, 2, 0) == pytest.approx(plain - 0.8 * 2, abs=1e-5)
    assert line_delay(tmp_path, path, 0, 2) == pytest.approx(plain + 0.95 * 2, abs=1e-5)
    # overlapping su and sd cancel, only the lone part of the longer one steers
    assert line_delay(tmp_path, path, 2, 2) == pytest.approx(plain, abs=1e-5)
    assert line_delay(tmp_path, path, 3, 2) == pytest.approx(plain - 0.8 * 1, abs=1e-5)
    assert line_delay(tmp_path, path, 2, 3.5) == pytest.approx(plain + 0.95 * 1.5, abs=1e-5)


def test_phase_step_runs_without_gear(tmp_path):
    # the transistor lock run holds gear and the tracker's fast gear low
    values = example_params()
    path = tmp_path / "p.txt"
    block_params.write(values, path)
    preset = model.presets(values, 12)
    used = {}
    _, errors = model.phase_step(path, preset, 2.0, stop_us=2.0, builddir=tmp_path / "a", report=used)
    assert errors[0] == pytest.approx(2e-9, abs=1e-12)
    delay = used["main_delay_ns"]
    sim = model.Simulator("icarus", tmp_path / "b")
    for gear_us, fast_us, same in ((0, 0, True), (1.0, 1.0, False)):
        figures, ref, div = sim.run("step", path, **model.run_args(preset, main_delay_ns=delay, stop_us=2.0,
                                                                   main_release_ns=10.0, gear_us=gear_us,
                                                                   fast_us=fast_us))
        times, direct = model.errors_at_edges(ref, div, values["f_ref_mhz"])
        direct = direct[times >= model.restart_time(figures, 1)]
        assert (model.step_error_pct(direct, errors) < 1e-6) == same


def test_phase_step_with_a_frequency_step(tmp_path):
    # 1000 ppm at 3 us: the integrating ring, left at 50 MHz, now holds a static
    # error of 1e-3 T/(k_s r_I), 96 ps at code 3, with the divider late
    values = example_params()
    path = tmp_path / "p.txt"
    block_params.write(values, path)
    preset = model.presets(values, 12)
    used = {}
    times, errors = model.phase_step(path, preset, 0.5, stop_us=5.0, builddir=tmp_path / "a", report=used,
                                     fstep_ppm=1000.0, fstep_at_us=3.0)
    at = 3e-6 - used["start_s"]
    before = np.mean(errors[(times > at - 0.5e-6) & (times < at)])
    after = errors[(times > at) & (times < at + 1e-6)] - before
    assert np.max(np.abs(after)) > 20e-12
    assert preset["code"] == 3
    shift = np.mean(errors[times > at + 1.5e-6]) - before
    assert shift == pytest.approx(1e-3 * 20e-9 / (5.2 * 0.04), rel=0.1)
    _, plain = model.phase_step(path, preset, 0.5, stop_us=5.0, builddir=tmp_path / "b")
    early = np.count_nonzero(times < at)
    assert np.allclose(plain[:early], errors[:early])
    down_times, down = model.phase_step(path, preset, 0.5, stop_us=5.0, builddir=tmp_path / "c",
                                        fstep_ppm=-1000.0, fstep_at_us=3.0)
    assert np.mean(down[down_times > at + 1.5e-6]) - before == pytest.approx(-shift, rel=0.1)
