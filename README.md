# spanlock

spanlock is a per-tile PLL clock generator for IHP SG13G2 at 1.2 V. It multiplies a 50 MHz reference by an integer ratio N from 6 to 12, so its output runs from 0.3 to 0.6 GHz. The loop has no charge pump and no loop capacitor. Its integral state is the phase of a small ring oscillator running at the reference frequency (the integrating ring), its proportional path is a current-starved delay line behind that ring, and a second phase detector turns the delayed ring edge into the control current of the main oscillator. The idea follows the VCO-based integrator of *High Speed Digital Sampling and Its Applications in PLLs* (J. Liang, University of Alberta, 2021), chapter 8, sections 8.2 and 8.3.

```
            +--------+  up/dn  +-----------+ su/sd  +-----------+        +---------+
 ref ---+-->|  PFD   |-------->| pulse gen |---+--->| int. ring |------->|  VCDL   |--+
        |   | (main) |         | x3.8..8.9 |   |    | 5 stages  |        |10 stages|  |
        |   +--------+         +-----------+   |    +-----------+        +---------+  |
        |       ^ div                          +--------------------------------^     |
        |       |                                                                     v
        |   +---------+   +-----------+  ictl   +-----------+ vf_p/n  +--------+ up2/dn2 +------+
        |   | divider |<--| main ring |<--------|  V-to-I   |<--------| ripple |<--------| PFD2 |<-- ref (falling)
        |   | TSPC /N |   | 16 bands  |         | + center  |         | filter |         +------+
        |   +---------+   +-----------+         |   DAC     |         +--------+
        |       ^              | outp/outn      +-----------+
        |       +--- out buffer +---> clk_out         ^ center[10:0]
        +--- controller (rtl/spanlock_ctrl.sv): sequencer, band search, gain trim,
             integrator trim and centering trackers, lock detector, standby, registers
```

Every block is a hand-written ngspice subcircuit in `circuits/` on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors, with the reason for each size beside the device. The top `circuits/spanlock.sp` wires them. The bias is temperature compensated (a PTAT and a CTAT core summed, one mix for the rings and one for the V-to-I), and the bias of the integrating ring and the line is low-passed near 1 kHz. The pulse generator is a time amplifier: each UP or DN pulse comes out 3.8 to 8.9 times wider over the 3-bit gain code, so the line shifts an edge by about five times the phase error (k_s r_D about 5). That keeps the whole-reference response flat whatever code the trim lands on, and divides the noise entering at PFD2 by k_s. The V-to-I's fine span is only ±1.2 % of the band's frequency over PFD2's ±7 ns (K_t/f_out 0.17 %/ns), and an 11-bit centering DAC in the V-to-I carries all the slow tuning within a band, so PFD2 sits near zero offset in lock. While PFD2 is past its span on the side the ring is pushing, the controller holds the integrating ring's steering (`hold`), so the ring does not wind up during a large restart error. The controller is SystemVerilog in `rtl/`; its integrator trim tracker and the ring's hold run inside the transistor loop through ngspice's `d_cosim` with Icarus Verilog. A real-number SystemVerilog model of every analog block (`model/`) runs around the controller under Icarus Verilog and Verilator, with its parameters measured from the block benches at the same corner.

## Results

The loop now runs in the regime of the revised plan: k_s r_D about 5, a time-amplifying pulse generator, r_I/r_D about 0.045, K_t/f_out about 0.17 %/ns, anti-windup, and a 0.23 ns gain-trim step through the divider. Every figure below comes from the schematic (nothing is drawn yet) or the model, as its run says. "By hand" means the bench's script or deck started from the command line at that corner, which runs the same decks as `signoff run`; "CI run" means the clean-clone run of `.ci/run` recorded at the end of this page.

Blocks:

| figure | tt | slow | fast | target | run |
|---|---|---|---|---|---|
| pulse generator k_s, codes 0 to 7 | 3.87 to 8.82 | 3.24 to 7.16 | 3.74 to 8.40 | 3.5 to 9, steps ≤ 15 % | pulse_gen bench by hand |
| largest k_s step, channel mismatch | 13.2 %, 0.19 % | 17.8 % | 12.8 % | 15 %, 5 % | pulse_gen bench by hand |
| latest output end, linear range | 6.30 ns, 5.38 to 6.07 ns | 6.90 ns, fails at codes 0 to 3 | 5.79 ns, 5.05 to 5.62 ns | 7 ns, 6 ns | pulse_gen bench by hand |
| line delay over ring period | 0.987 | 1.000 | 0.963 | ±10 % | vcdl bench by hand (slow and fast on the earlier generator) |
| line shares r_D up/down at 5 ns, r_I/r_D | 1.00/0.96, 0.042 | 0.85/1.00, 0.042 | 1.02/0.93, 0.047 | about 0.9 within 10 %, about 0.045 | vcdl bench by hand (slow and fast on the earlier generator) |
| K_t/f_out at N = 12 and N = 6 (%/ns) | 0.174, 0.176 | 0.152, 0.160 | 0.197, 0.201 | about 0.18, within ±20 % | osc bench by hand |
| centering span | -29.1/+24.2 % | -26.5/+20.0 % | -30.2/+26.2 % | ±16 % | osc bench by hand |
| divider step, rising and falling | 229/229 ps | 299/299 ps | 179/179 ps | 0.15 to 0.35 ns | divider bench by hand |
| PFD reset pulse, main and PFD2 | 187 to 199, 214 to 224 ps | 217 to 233, 254 to 266 ps | 162 to 173, 182 to 187 ps | 150 to 250 ps | pfd bench by hand |
| PFD2 wide threshold | 5.33 ns | 6.11 ns | | about 5 ns | pfd bench by hand |
| integrating ring and line power | 0.40 and 0.52 mW | | | 0.5 and 0.5 mW | vcdl bench by hand |

Loop, model and logic:

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| tuning range (GHz) | 0.187 to 0.959 | 0.154 to 0.782 | 0.228 to 1.132 | 0.3 to 0.6 | osc bench, CI run |
| least band overlap | 65.5 % | 54.7 % | 71.4 % | at least 8 % | osc bench, CI run |
| ring drift at fixed codes, -40 to 125 °C | +1.21 % | -1.48 % | +4.42 % | ±5 % (project row) | osc bench, CI run |
| K_t/f_out at N = 12 and 6 (%/ns) | 0.174, 0.176 | 0.152, 0.160 | 0.196, 0.202 | within ±20 % of tt | osc bench, CI run |
| centering span | -29.1/+24.2 % | -26.5/+20.0 % | -30.3/+25.9 % | ±16 % | osc bench, CI run |
| gain code after trim N = 6 / 12, crossover | 2 / 3, 1.30 / 1.42 MHz | 6 / 6, 1.40 / 1.36 MHz | 2 / 2, 1.44 / 1.41 MHz | code 0 to 7 | model bench, CI run, model |
| bandwidth N = 6 / 12, whole reference | 1.36 / 1.58 MHz | 1.50 / 1.46 MHz | 1.36 / 1.37 MHz | 1 to 3 MHz | model bench, CI run, model |
| peaking N = 6 / 12, whole reference | 0.26 / 0.26 dB | 0.05 / 0.07 dB | 0.11 / 0.14 dB | at most 2 dB | model bench, CI run, model |
| standby relock | 2.04 µs | no figure: calibration stops at N = 7 | 1.64 µs | 3 µs | model bench, CI run, model |
| worst ratio hop | 1.00 µs (8 to 6) | no figure | 2.22 µs (7 to 12) | 5 µs | model bench, CI run, model |
| R4-6 grid, cases that miss | 8 of 48 | 25 of 48 | 5 of 48 | 0 (project) | model bench, CI run, model |
| random jitter, 10 kHz to 25 MHz at 0.6 GHz | 102.7 ps | | | 15 ps at tt | jitter script in the model bench, CI run, estimate from the schematic |
| output duty cycle, nominal | 48.1 to 48.8 % | 48.0 to 48.8 % | 47.7 to 48.6 % | 45 to 55 % | buffer bench, CI run |
| output duty cycle, 20 mismatch samples at tt | 47.4 to 49.5 % | | | 45 to 55 % | buffer bench, CI run |
| controller testbench | 210 checks (stand-in) and 181 (model), 0 failed | | | 0 failures | logic bench, CI run, Icarus |
| outputs unknown after reset | 0 | | | 0 | logic bench, CI run, Icarus |
| lock (worst distance from the mean in the window 0.6 to 1.0 µs) | not locked (271 ps) | not locked (318 ps) | not locked (401 ps) | within 100 ps | loop bench, CI run, schematic |
| settled by (after the ring start) | 0.98 µs | 0.94 µs | 0.96 µs | | loop bench, CI run, schematic |
| static phase error | 262 ps | 108 ps | 231 ps | 150 ps (stretch) | loop bench, CI run, schematic |
| power at 0.6 GHz | 3.76 mW | 3.08 mW | 4.39 mW | 10 mW at tt | loop bench, CI run, schematic |
| reference spur | -49.2 dBc | -50.8 dBc | -36.7 dBc | -32 dBc (stretch -35) | loop bench, CI run, schematic |
| K_t at the loop's point and step, gain code wanted / set | 0.64 MHz/ns, 6.8 / 7 | 0.90 MHz/ns, 6.2 / 6 | 1.33 MHz/ns, 0.6 / 1 | code 0 to 7 | loop bench, CI run, schematic |
| integrator preset error in the lock state, and at half the step | -3.5 ppm, +83 ppm | +11.2 ppm, +107 ppm | -13.7 ppm, +61 ppm | within 200 ppm | loop bench, CI run, schematic |
| main ring at 100 ps steps against 50 points a cycle | -8,253 ppm | -7,019 ppm | -5,026 ppm | | loop bench, CI run, schematic |
| frequency step of 1,000 ppm: peak, shift of the static error | 238 ps, +33 ps | 167 ps, +7 ps | 625 ps, +279 ps | | loop bench, CI run, schematic |
| model against the lock run, phase step / frequency step | 70.5 % / 104 % | 111 % / 190 % | 58.6 % / 96.2 % | at most 20 % | loop bench, CI run, model against schematic |

Every block's shortest bench ran once at the four crossings of the specification's ranges. The misses (the pulse generator at slow and at ss 1.14 V -40 °C, the PFD's reset there, the band step) are in `signoff/pending` with their notes.

The lock run's presets are all measured at its own 100 ps time step (`doc/notes/loop-lock-step.md`): at that step the main ring runs 0.73 % slower than at the osc bench's 50 points a cycle, which the ±1.2 % fine span cannot hold on top of the other offsets. The gain trim counts from a nulled static error (`doc/notes/model-gain-count-static.md`), and a ring held at the span's edge re-arms the centering fast gear, which mended a hop that stalled there (`doc/notes/ctrl-hold-rearm.md`).

The lock transient below is the tt run of the CI run (phase error at each reference edge and the filtered control). The loop did not lock in its window there: at the lock run's 100 ps step the main ring's K_t reads about a third low, so the loop runs slow and the window before the frequency step comes too early. After the step the phase error alternates every other cycle while PFD2 sits near its wide threshold (`spanlock:spec:lock_typical` in `signoff/pending`). The earlier loop locked at every corner at 50 ps steps over 4 µs. The tuning curves and the phase noise by source are those named under each plot.

![lock transient](doc/lock_transient.png)

![tuning curves](doc/tuning_curves.png)

![phase noise by source](doc/phase_noise.png)

Everything that is not met or not built yet is listed in `signoff/pending` with its reason. The review of the plan and its status are in `doc/design_review.rst`, the register map in `rtl/registers.md`, the jitter estimate in `doc/jitter.md`, and the failures met on the way, each with its cause and fix, in `doc/notes/`.

## Running

The main job is the closed loop on transistors at the typical corner, which prints the lock verdict, power, spur, static phase error, the presets and the CPU time:

```
make lock
```

The tests (unit tests of the measurements and fits, the logic testbenches, then the whole sign-off on `signoff/spanlock.toml`):

```
make test
```

Both create the project's Python environment in `build/venv` from `requirements.txt` on first use. Other targets: `make osc` (oscillator bench at tt), `make lock-offband` (lock with the band one step off its best), `make rtl-synth` (Yosys synthesis of the controller, fails on a latch), `make plots`. The jitter estimate alone runs with `python3 scripts/jitter.py --corner tt`, and the model bench with `python3 scripts/model.py --corner tt`.

CI runs `.ci/run`, which checks the tools and calls `make test`. It needs ngspice 45 with the `ivlng` code model, Icarus Verilog, Verilator, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

The last clean-clone run of `.ci/run` (empty HOME, 8 cores, commit `d520a35`, started at 12:45 on the day of this page) is the CI run that the tables quote. It had not ended when this page was written: osc, buffer, logic and the model bench had finished at every corner and the loop bench at every corner, while the planted faults were still running, so its verdict is not recorded here. The pending list was set from the figures that had come in.

| bench | CPU in the CI run (s) |
|---|---|
| loop, per corner: block runs for the model's parameters, presets, alignment and the 2.2 µs lock run | 3,905 at tt, 3,560 at slow and 4,386 at fast (lock run 2,140, 1,731 and 2,360) |
| model, per corner (tt with the jitter estimate, 548 s) | 1,441 at tt, 851 at slow, 943 at fast |
| buffer, three corners and 20 mismatch samples | 1,449 |
| logic | 199 |
| osc, per corner | not printed by the bench; 695, 382 and 723 by hand |

The budget was 240 CPU minutes and 60 minutes on 8 cores. The lock run alone costs about 920 s of CPU per simulated microsecond at its 100 ps step, and the two planted faults on the model bench rerun it at three corners each, so CI is over that budget (`dr10_cpu` in `signoff/pending`); on a 2-core machine it would not finish within 120 minutes.

## Sign-off

`signoff` is the sign-off tool this project needs. It runs the benches of `signoff/spanlock.toml` at the typical, slow and fast corners (the logic bench once) and holds each figure to the limits in `signoff/spanlock.limits.toml`, an exact copy of the locked limits, and to the project's own drift row. Only a last line of `SIGNOFF PASS` is signed off. Every limit not met yet, and every part of the specification not built yet, is listed with its reason in `signoff/pending`, which `make test` prints after the run. `signoff/main_ring.limits.toml` is the locked copy for the drawn main ring's own configuration, which comes with its layout.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit per block, and the top `spanlock.sp` |
| `benches/` | ngspice decks of the blocks and of the closed loop; `benches/standin/` holds the behavioural blocks used to bring the loop up, never used in a signed-off run |
| `scripts/` | the runner, the osc, loop, buffer, model and logic command benches, the trim fit, the block parameters, the jitter estimate and the measurements |
| `rtl/` | the controller and its testbenches |
| `model/` | real-number models of the analog blocks and their testbenches |
| `tests/` | unit tests of the measurements and fits; `tests/cases/` the inputs we wrote, `tests/faults/` the planted bugs |
| `doc/` | design review, jitter estimate, design notes of failures met, plots |
