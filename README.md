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

The first cut of every block is in, and the whole loop runs on transistors with the integrator trim logic acting through `d_cosim`. At the typical and fast corners it locks within the 4 µs run from preset codes, but with a large static phase error. At the slow corner it is still swinging by 243 ps at the end. The oscillator meets its tuning rows at all three corners. Every figure below comes from the schematic (nothing is drawn yet). "CI run" is `.ci/run` in a clean clone, whose `signoff run` ran the osc and loop benches at each corner. "By hand" means the same deck or script started from the command line at that corner.

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| tuning range (GHz) | 0.237 to 0.892 | 0.225 to 0.802 | 0.276 to 1.039 | 0.3 to 0.6 | osc bench, CI run |
| least band overlap | 22.9 % | 11.4 % | 31.3 % | at least 8 % | osc bench, CI run |
| largest band step | 7.39 % | 7.90 % | 7.16 % | 8 % (DR-8) | osc bench, CI run |
| lock (swing in the last 1 µs) | locked (36 ps) | not locked (243 ps) | locked (23 ps) | within 100 ps | loop bench, CI run |
| settled by | 1.72 µs | not settled | 1.70 µs | | loop bench, CI run |
| static phase error | 1,413 ps | 1,073 ps | 764 ps | 150 ps (stretch) | loop bench, CI run |
| power at 0.6 GHz | 3.49 mW | 3.22 mW | 4.12 mW | 10 mW at tt | loop bench, CI run |
| reference spur | -47.5 dBc | -56.1 dBc | -34.6 dBc | -32 dBc (stretch -35) | loop bench, CI run |
| integrator preset error | -2.6 ppm | -2.7 ppm | -2.8 ppm | 25 ppm (DR-12) | trim fit inside the loop bench, CI run |
| line delay over ring period | 1.029 | 1.008 | 1.022 | 1 ± 0.1 (DR-2) | vcdl deck inside the loop bench, CI run |
| loaded filter poles (MHz) | 7.7, 15.8 | 6.4, 13.0 | 9.2, 19.2 | at or below 13.5 (DR-9) | filter deck inside the loop bench, CI run |
| oscillator gain K_t (MHz/ns) | 11.5 | 7.0 | 15.1 | | loop bench, CI run |
| CPU of the transistor lock run | 2,388 s | 2,094 s | 2,557 s | 15 min (DR-10) | loop bench, CI run |

The static error comes from the pulse generator: its common offset of about 1.3 ns on both channels does not cancel in the integrating ring. A hand run at tt with only the pulse generator replaced by its behavioural stand-in settled by 1.1 µs to a static error of about 10 ps (see `doc/notes/loop-slow-settling.md`), so that block is the next one to mend. The lock run also starts from 1.6 ns of phase error at the main PFD rather than the intended 2 ns.

The lock transient of the CI run at tt (phase error at each reference edge and the filtered control) and the tuning curves of every band at tt (osc deck by hand, seven control points a band) are below.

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
