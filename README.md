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
        +--- controller (rtl/spanlock_ctrl.sv): sequencer, band search, gain trim, trackers,
             lock detector, standby, registers
```

Every block is a hand-written ngspice subcircuit in `circuits/` on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors, with the reason for each size beside the device. The top `circuits/spanlock.sp` wires them. The controller is SystemVerilog in `rtl/` (sequencer, band search, gain trim, integrator trim and centering trackers, lock detector, standby and a register block, map in `rtl/registers.md`). Its integrator trim tracker runs inside the transistor loop through ngspice's `d_cosim` with Icarus Verilog. A real-number SystemVerilog model of every analog block (`model/`) runs around the controller under Icarus Verilog and Verilator, with its parameters measured from the block benches at the same corner.

## Results

The first cut of every analog block is in the signed-off netlist, and the whole loop runs on transistors with the integrator trim logic acting through `d_cosim`. At the typical and fast corners it locks within the 4 µs run from preset codes, with a large static phase error, and at the slow corner it is still swinging at the end. The controller passes its self-checking testbench around both a behavioural stand-in and the model, the output buffer meets its duty rows with mismatch, and the model rows and the jitter estimate are far from their limits on these blocks. Every figure below comes from the schematic (nothing is drawn yet) or the model, as its run says. "CI run" is `.ci/run` in a clean clone; "by hand" means the bench's script started from the command line at that corner.

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| tuning range (GHz) | 0.237 to 0.892 | 0.225 to 0.802 | 0.276 to 1.039 | 0.3 to 0.6 | osc bench, CI run, schematic |
| least band overlap | 22.9 % | 11.4 % | 31.3 % | at least 8 % | osc bench, CI run, schematic |
| largest band step | 7.39 % | 7.90 % | 7.16 % | 8 % (DR-8) | osc bench, CI run, schematic |
| lock (swing in the last 1 µs) | locked (24 ps) | not locked (146 ps) | locked (18 ps) | within 100 ps | loop bench, CI run, schematic |
| settled by | 1.70 µs | 3.98 µs | 1.62 µs | | loop bench, CI run, schematic |
| static phase error | 1,340 ps | 1,094 ps | 784 ps | 150 ps (stretch) | loop bench, CI run, schematic |
| power at 0.6 GHz | 3.49 mW | 3.22 mW | 4.12 mW | 10 mW at tt | loop bench, CI run, schematic |
| reference spur | -46.7 dBc | -55.3 dBc | -35.0 dBc | -32 dBc (stretch -35) | loop bench, CI run, schematic |
| integrator preset error | -2.6 ppm | -2.7 ppm | -2.8 ppm | 25 ppm (DR-12) | trim fit inside the loop bench, CI run, schematic |
| line delay over ring period | 1.029 | 1.008 | 1.022 | 1 ± 0.1 (DR-2) | vcdl deck inside the loop bench, CI run, schematic |
| loaded filter poles (MHz) | 7.7, 15.8 | 6.4, 13.0 | 9.2, 19.2 | at or below 13.5 (DR-9) | filter deck inside the loop bench, CI run, schematic |
| oscillator gain K_t (MHz/ns) | 11.5 | 7.0 | 15.1 | | loop bench, CI run, schematic |
| CPU of the transistor lock run | 2,408 s | 2,115 s | 2,579 s | 15 min (DR-10) | loop bench, CI run |
| output duty cycle, nominal | 48.1 to 48.8 % | 47.8 to 48.7 % | 47.8 to 48.5 % | 45 to 55 % | buffer bench, CI run, schematic |
| output duty cycle, 20 mismatch samples at tt | 47.0 to 49.3 % | | | 45 to 55 % | buffer bench, CI run, schematic |
| bandwidth N = 6 / 12, whole reference | 3.30 / 3.22 MHz | 1.92 / 2.10 MHz | 4.88 / 4.38 MHz | 1 to 3 MHz | model bench, CI run, model |
| peaking N = 6 / 12, whole reference | 7.1 / 7.1 dB | 9.0 / 8.5 dB | 11.3 / 11.3 dB | at most 2 dB | model bench, CI run, model |
| main loop alone, N = 12 | 1.74 MHz, 1.65 dB | 0.91 MHz, 3.08 dB | 1.62 MHz, 1.96 dB | | model bench, CI run, model |
| standby relock, ratio hop | not run: calibration fails | not run | not run | 3 µs, 5 µs | model bench, CI run, model |
| random jitter, 10 kHz to 25 MHz at 0.6 GHz | 886 ps | | | 15 ps at tt | jitter script in the model bench, CI run, estimate from the schematic |
| controller testbench | 180 checks (stand-in) and 173 (model), 0 failed | | | 0 failures | logic bench, CI run, Icarus |
| outputs unknown after reset | 0 | | | 0 | logic bench, CI run, Icarus |

The static error comes from the pulse generator: its common offset of about 1.3 ns on both channels does not cancel in the integrating ring (`doc/notes/loop-slow-settling.md`). The model's bandwidth and peaking on these blocks follow from the first cut's steering shares, which put the zero at 370 kHz, and from its oscillator gain, which spreads by 2.16 over the corners (R3-2, R3-11). The controller's calibration fails around the model because the first-cut V-to-I has no centering DAC, so no relock or hop is run. The jitter estimate is dominated by flicker of the unfiltered bias, the integrating ring's own mirror and the V-to-I's output mirror, each multiplied by the integrator's transfer below the zero (`doc/jitter.md`).

The review of the first loop (R3-1 to R3-12 in `doc/design_review.rst`) led to a revised bias, integrating ring, delay line, pulse generator, V-to-I with a centering DAC and ripple filter, and a new start for the lock bench. Each was measured block by block, and the revised bias holds both rings within ±3 % from -40 to 125 °C against +50 to +63 % for the first cut. The transistor loop with all of them, however, missed lock at tt by 8 ps of swing and wanted a gain code of 11 at slow, so they are not in the signed-off netlist yet (`doc/notes/loop-revision.md`). The model showed that the bandwidth row, measured on the whole reference as the specification asks, also depends on the reference reaching the output through PFD2 (design review B-1).

The lock transient of a CI run at tt (phase error at each reference edge and the filtered control), the tuning curves of every band at tt (osc deck by hand, seven control points a band) and the phase noise by source (jitter script by hand at tt, an estimate) are below.

![lock transient](doc/lock_transient.png)

![tuning curves](doc/tuning_curves.png)

![phase noise by source](doc/phase_noise.png)

Everything that is not met or not built yet is listed in `signoff/pending` with its reason. The review of the plan and its status are in `doc/design_review.rst`, the jitter estimate in `doc/jitter.md`, the model in `model/README.md`, and the failures met on the way, each with its cause and fix, in `doc/notes/`.

## Running

The main job is the closed loop on transistors at the typical corner, which prints the lock verdict, power, spur, static phase error, the presets and the CPU time:

```
make lock
```

The tests (unit tests of the measurements and fits, the logic testbenches, then the whole sign-off on `signoff/spanlock.toml`):

```
make test
```

Both create the project's Python environment in `build/venv` from `requirements.txt` on first use. `make osc` runs the oscillator bench at tt, `make rtl-synth` synthesises the controller with Yosys and fails on a latch, and `make plots` redraws the README plots. The model bench runs alone with `python3 scripts/model.py --corner tt`, and the jitter estimate with `python3 scripts/jitter.py --corner tt`.

CI runs `.ci/run`, which checks the tools and calls `make test`. It needs ngspice 45 with the `ivlng` code model, Icarus Verilog, Verilator, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

The last clean-clone run of `.ci/run` (empty HOME, 8 cores) took 51 minutes, of which the sign-off's spec check was 47 minutes and its two faults 2 minutes, and ended `SIGNOFF OPEN` with every failure on the pending list. The CPU of all its benches together was about 205 minutes, over the 200 minutes that would keep CI within 120 minutes on a 2-core machine:

| bench | CPU (s) |
|---|---|
| loop, three transistor lock runs with their block runs | 7,640 (2,408, 2,115 and 2,579 for the runs alone) |
| model, with the jitter estimate at tt | 2,150 |
| osc | about 1,400 (two decks at a time, 220 to 250 s of wall time a corner) |
| buffer, three corners and 19 mismatch samples | about 800 |
| logic, and the two faults | about 280 |

## Sign-off

`signoff` is the sign-off tool this project needs. It runs the benches of `signoff/spanlock.toml` at the typical, slow and fast corners and holds each figure to the limits in `signoff/spanlock.limits.toml`, an exact copy of the locked limits. Only a last line of `SIGNOFF PASS` is signed off. Every limit not met yet, and every part of the specification not built yet, is listed with its reason in `signoff/pending`, which `make test` prints after the run.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit per block, and the top `spanlock.sp` |
| `benches/` | ngspice decks of the blocks and of the closed loop; `benches/standin/` holds the behavioural blocks used to bring the loop up, never used in a signed-off run |
| `scripts/` | the runner, the osc, loop, buffer, model and logic command benches, the trim fit, the block parameters, the jitter estimate and the measurements |
| `rtl/` | the controller and its testbenches |
| `model/` | real-number models of the analog blocks and their testbenches |
| `tests/` | unit tests of the measurements and fits; `tests/cases/` inputs we wrote, `tests/faults/` the planted bugs |
| `doc/` | design review, jitter estimate, design notes of failures met, plots |
