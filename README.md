# spanlock

spanlock is a per-tile PLL clock generator for IHP SG13G2 at 1.2 V. It multiplies a 50 MHz reference by an integer ratio N from 6 to 12, so its output runs from 0.3 to 0.6 GHz. The loop has no charge pump and no loop capacitor. Its integral state is the phase of a small ring oscillator running at the reference frequency (the integrating ring), its proportional path is a current-starved delay line behind that ring, and a second phase detector turns the delayed ring edge into the control current of the main oscillator. The idea follows the VCO-based integrator of *High Speed Digital Sampling and Its Applications in PLLs* (J. Liang, University of Alberta, 2021), chapter 8, sections 8.2 and 8.3.

```
            +--------+  up/dn  +-----------+ su/sd  +-----------+        +---------+
 ref ---+-->|  PFD   |-------->| pulse gen |---+--->| int. ring |------->|  VCDL   |--+
        |   | (main) |         | (code+1)/8|   |    | 5 stages  |        |         |  |
        |   +--------+         +-----------+   |    +-----------+        +---------+  |
        |       ^ div                          +--------------------------------^     |
        |       |                                                                     v
        |   +---------+   +-----------+  ictl   +-----------+ vf_p/n  +--------+ up2/dn2 +------+
        |   | divider |<--| main ring |<--------|   V-to-I  |<--------| ripple |<--------| PFD2 |<-- ref (falling)
        |   | TSPC /N |   | 16 bands  |         +-----------+         | filter |         +------+
        |   +---------+   +-----------+
        |       ^              | outp/outn
        |       +--- out buffer +---> clk_out
        +--- logic: integrator trim tracker and sigma-delta modulator (rtl/int_trim.sv)
```

Every block is a hand-written ngspice subcircuit in `circuits/` on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors, with the reason for each size beside the device. The top `circuits/spanlock.sp` wires them. The integrator trim logic is SystemVerilog in `rtl/` and runs inside the transistor loop through ngspice's `d_cosim` with Icarus Verilog.

## Results

The first cut of every block is in, and the whole loop runs on transistors at the typical corner with the integrator trim logic acting through `d_cosim`. It does not yet lock within the 4 µs run: the phase error swings slowly around a static error of about 0.7 ns and is still moving by ±0.33 ns in the last microsecond, against a 100 ps window. The same run with only the pulse generator replaced by its behavioural stand-in settles within 100 ps by 1.1 µs, so that block is the one to mend (see `doc/notes/loop-slow-settling.md`). The oscillator meets its tuning rows at all three corners. Every figure below is from the schematic (nothing is drawn yet), and each names its run. "by hand" means the same script or deck that CI runs, started from the command line at that corner.

| figure | value | limit | run |
|---|---|---|---|
| tuning range, tt | 0.237 to 0.892 GHz | 0.3 to 0.6 GHz | `scripts/osc.py --corner tt` by hand |
| tuning range, slow / fast | 0.225 to 0.802 / 0.276 to 1.039 GHz | 0.3 to 0.6 GHz | `scripts/osc.py` by hand |
| least band overlap, tt / slow / fast | 22.9 / 11.4 / 31.3 % | at least 8 % | `scripts/osc.py` by hand |
| largest band step, tt / slow / fast | 7.39 / 7.90 / 7.16 % | 8 % (DR-8) | `scripts/osc.py` by hand |
| lock at tt | not locked, 333 ps of swing in the last 1 µs | within 100 ps | `scripts/loop.py --corner tt` by hand |
| static phase error at tt | 742 ps (not locked) | 150 ps (stretch) | same |
| power at 0.6 GHz, tt | 3.44 mW | at most 10 mW | same |
| reference spur at tt | -44.1 dBc (not locked) | at most -32 dBc | same |
| integrator trim preset error, tt | -2.6 ppm | within 25 ppm (DR-12) | same, its trim fit |
| line delay over ring period, tt | 1.029 | 1 ± 0.1 (DR-2) | same, its vcdl run |
| loaded filter poles, tt | 7.66 and 15.8 MHz, 31 ns group delay | at or below 13.5 MHz (DR-9) | `benches/filter.sp` by hand |
| CPU of the transistor lock run, tt | 3,276 s for 4.1 µs (592 devices, before the PFD was cut to 44) | 15 minutes (DR-10) | `scripts/loop.py --corner tt` by hand |

The lock transient of that run (phase error at each reference edge and the filtered control) and the tuning curves of every band at tt are below.

![lock transient](doc/lock_transient.png)

![tuning curves](doc/tuning_curves.png)

Everything that is not met or not built yet is listed in `signoff/pending` with its reason. The review of the plan and its status are in `doc/design_review.rst`, and the failures met on the way, each with its cause and fix, are in `doc/notes/`.

## Running

The main job is the closed loop on transistors at the typical corner, which prints the lock verdict, power, spur, static phase error, the presets and the CPU time:

```
make lock
```

The tests (measurement and fit unit tests, the logic testbench, then the whole sign-off on `signoff/spanlock.toml`):

```
make test
```

CI runs `.ci/run`, which installs the Python packages in `requirements.txt` into a fresh environment and calls `make test`. It needs ngspice 45 with the `ivlng` code model, Icarus Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

## Sign-off

`signoff` is the sign-off tool this project needs. It runs the benches of `signoff/spanlock.toml` at the typical, slow and fast corners and holds each figure to the limits in `signoff/spanlock.limits.toml`, an exact copy of the locked limits. Only a last line of `SIGNOFF PASS` is signed off. Every limit not met yet, and every part of the specification not built yet, is listed with its reason in `signoff/pending`, which `make test` prints after the run.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit per block, and the top `spanlock.sp` |
| `benches/` | ngspice decks of the blocks and of the closed loop; `benches/standin/` holds the behavioural blocks used to bring the loop up, never used in a signed-off run |
| `scripts/` | the runner, the osc and loop command benches, the trim fit and the measurements |
| `rtl/` | integrator trim tracker and modulator, its Icarus testbench |
| `tests/` | unit tests of the measurements and fits |
| `doc/` | design review, datasheet, design notes of failures met, plots |
