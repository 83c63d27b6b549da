"""Known-answer runs of the vcdl bench on the behavioural stand-ins."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sim  # noqa: E402

BENCH = sim.ROOT / "benches" / "vcdl.sp"
STANDIN = sim.ROOT / "benches" / "standin"
BLOCKS = ["bias", "int_ring", "vcdl"]

# Time-amplifying generator: each output starts with its input and lasts
# k_s = 3.87 + 0.7 code times the input width, with no offset and no window.
TIME_AMPLIFIER = """
.subckt pulse_gen vdd vss up dn code2 code1 code0 ib su sd sub sdb
.param cs=1p i0=100u
bk k vss v = 3.87+0.7*((v(code2)>0.6)*4+(v(code1)>0.6)*2+(v(code0)>0.6)*1)
cu cu vss {cs}
bu vss cu i = (v(up)>0.6) ? {i0}*(v(k)-1) : ((v(cu)>1m) ? -{i0} : -v(cu)*1e-3)
cd cd vss {cs}
bd vss cd i = (v(dn)>0.6) ? {i0}*(v(k)-1) : ((v(cd)>1m) ? -{i0} : -v(cd)*1e-3)
bsu su1 vss v = ((v(up)>0.6) || (v(cu)>1m)) ? v(vdd) : 0
bsd sd1 vss v = ((v(dn)>0.6) || (v(cd)>1m)) ? v(vdd) : 0
rsu su1 su 1k
rsd sd1 sd 1k
csu su vss 10f
csd sd vss 10f
bsub sub vss v = v(vdd)-v(su)
bsdb sdb vss v = v(vdd)-v(sd)
.ends pulse_gen
"""


def standin_cells(edits=()):
    text = "\n".join((STANDIN / f"{name}.sp").read_text() for name in BLOCKS) + TIME_AMPLIFIER
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    return text


def run_bench(name, edits=(), params=None):
    rundir = sim.prepare(sim.ROOT / "build" / "test" / "vcdl_bench" / name,
                         sim.hand_header("tt"), standin_cells(edits))
    deck = sim.write_deck(rundir, BENCH.name, BENCH.read_text(), params or {})
    return sim.run(rundir, deck)


# The stand-in line's stages are slew-limited through a tanh, so its shift
# depends a little on where the edge sits. The ring stand-in is exact.
LINE_TOLERANCE = 0.15


def test_known_shares():
    values = run_bench("nominal")
    assert values["r_d_up"] == pytest.approx(0.5, rel=LINE_TOLERANCE)
    assert values["r_d_dn"] == pytest.approx(0.5, rel=LINE_TOLERANCE)
    assert values["r_d"] == pytest.approx(0.5, rel=0.05)
    assert values["r_i_up"] == pytest.approx(1 / 60, rel=0.05)
    assert values["r_i_dn"] == pytest.approx(1 / 60, rel=0.05)
    assert values["d_over_t"] == pytest.approx(1.0, abs=0.1)
    assert values["f_mhz"] == pytest.approx(50.0, rel=1e-3)


def test_known_shares_with_the_block_parameters_pairs():
    # the pairs three edges earlier, as the block parameters run them
    import params

    values = run_bench("early", params=params.LINE_EDGES)
    assert values["r_d_up"] == pytest.approx(0.5, rel=LINE_TOLERANCE)
    assert values["r_d_dn"] == pytest.approx(0.5, rel=LINE_TOLERANCE)
    assert values["r_i_up"] == pytest.approx(1 / 60, rel=0.05)
    assert values["r_i_dn"] == pytest.approx(1 / 60, rel=0.05)
    assert values["d_over_t"] == pytest.approx(1.0, abs=0.1)


def test_known_shares_at_each_width():
    # the stand-in generator at code 0 amplifies 0.26 and 1.2 ns by 3.87
    values = run_bench("widths")
    assert values["net_short_ns"] == pytest.approx(1.006, rel=0.05)
    assert values["net_long_ns"] == pytest.approx(4.644, rel=0.05)
    assert values["gain_su"] == pytest.approx(1.0, rel=0.05)
    assert values["gain_sd"] == pytest.approx(1.0, rel=0.05)
    for sign in ("up", "dn"):
        for width in ("1ns", "5ns"):
            assert values[f"r_d_{sign}_{width}"] == pytest.approx(0.5, rel=LINE_TOLERANCE)
            assert values[f"r_i_{sign}_{width}"] == pytest.approx(1 / 60, rel=0.05)


def test_hold_stops_ring_share_only():
    values = run_bench("hold", params={"hold": 1})
    for sign in ("up", "dn"):
        assert abs(values[f"r_i_{sign}"]) < 1e-3
        assert abs(values[f"r_i_{sign}_5ns"]) < 1e-3
        assert values[f"r_d_{sign}"] == pytest.approx(0.5, rel=LINE_TOLERANCE)


def test_halved_line_and_doubled_ring_share():
    values = run_bench("scaled", [(".param rd=0.5", ".param rd=0.25"),
                                  (".param f0=50e6 ri={1/60}", ".param f0=50e6 ri={1/30}")])
    assert values["r_d_up"] == pytest.approx(0.25, rel=LINE_TOLERANCE)
    assert values["r_d_dn"] == pytest.approx(0.25, rel=LINE_TOLERANCE)
    assert values["r_i_up"] == pytest.approx(1 / 30, rel=0.05)
    assert values["r_i_dn"] == pytest.approx(1 / 30, rel=0.05)
    assert values["r_i_up_1ns"] == pytest.approx(1 / 30, rel=0.05)
    assert values["r_d_dn_5ns"] == pytest.approx(0.25, rel=LINE_TOLERANCE)


def test_gear_doubles_ring_share():
    values = run_bench("gear", params={"gear": 1})
    assert values["r_i_up"] == pytest.approx(2 / 60, rel=0.05)
    assert values["r_i_dn"] == pytest.approx(2 / 60, rel=0.05)
    assert values["r_d"] == pytest.approx(0.5, rel=0.05)


def test_swapped_steering_reads_negative():
    # both stand-ins steer with (v(su)-v(sd)), and one edit swaps both
    values = run_bench("swapped", [("(v(su)-v(sd))", "(v(sd)-v(su))")])
    assert values["r_d_up"] == pytest.approx(-0.5, rel=LINE_TOLERANCE)
    assert values["r_d_dn"] == pytest.approx(-0.5, rel=LINE_TOLERANCE)
    assert values["r_i_up"] == pytest.approx(-1 / 60, rel=0.05)
    assert values["r_i_dn"] == pytest.approx(-1 / 60, rel=0.05)


def test_one_sided_line_share():
    # the line moves only on sd, so su reads zero and sd full
    values = run_bench("sd_only", [("*(1+{rd}*(v(su)-v(sd))/v(vdd))",
                                    "*(1+{rd}*(0-v(sd))/v(vdd))")])
    assert abs(values["r_d_up"]) < 0.05
    assert values["r_d_dn"] == pytest.approx(0.5, rel=LINE_TOLERANCE)


def test_dead_pulse_generator_fails():
    with pytest.raises(sim.SimError):
        run_bench("no_su", [("bsu su1 vss v = ((v(up)>0.6) || (v(cu)>1m)) ? v(vdd) : 0",
                             "bsu su1 vss v = 0")])


def test_wrong_ring_period_fails():
    # pulses placed for a 25 ns ring miss the transit window of a 20 ns ring
    with pytest.raises(sim.SimError):
        run_bench("late_pulses", params={"expect": "25n"})


# The int_ring bench's hold check on the same stand-ins: a 5 ns pulse moves
# the ring by 5 ns times r_I, 83 ps at 1/60, and nothing while hold is high.
RING_BENCH = sim.ROOT / "benches" / "int_ring.sp"


def run_ring_bench(name, edits=()):
    text = "\n".join((STANDIN / f"{block}.sp").read_text() for block in ("bias", "int_ring"))
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    rundir = sim.prepare(sim.ROOT / "build" / "test" / "int_ring_hold" / name, sim.hand_header("tt"), text)
    deck = sim.write_deck(rundir, RING_BENCH.name, RING_BENCH.read_text(),
                          {"hold_check": 1, "cycles": 4, "skip": 2})
    return sim.run(rundir, deck)


def test_hold_check_known_shifts():
    values = run_ring_bench("nominal")
    assert abs(values["held_su_ps"]) < 2
    assert abs(values["held_sd_ps"]) < 2
    assert values["free_su_ps"] == pytest.approx(-5e-9 / 60 * 1e12, rel=0.03)
    assert values["free_sd_ps"] == pytest.approx(5e-9 / 60 * 1e12, rel=0.03)
    assert values["r_i_free_su"] == pytest.approx(1 / 60, rel=0.03)
    assert values["r_i_free_sd"] == pytest.approx(1 / 60, rel=0.03)


def test_hold_check_sees_a_leg_that_ignores_hold():
    # the stand-in steers through hold, so su and sd both move the held ring
    values = run_ring_bench("no_hold", [("*(v(hold)<0.6)*", "*")])
    assert values["held_su_ps"] == pytest.approx(-2 * 5e-9 / 60 * 1e12, rel=0.03)
    assert values["held_sd_ps"] == pytest.approx(2 * 5e-9 / 60 * 1e12, rel=0.03)
