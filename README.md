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

Every block is a hand-written ngspice subcircuit in `circuits/` on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors, with the reason for each size beside the device. The top `circuits/spanlock.sp` wires them. The bias is temperature compensated (a PTAT and a CTAT core summed, one mix for the rings and one for the V-to-I), and the bias of the integrating ring and the line is low-passed near 1 kHz. A timer in the bias shorts that low-pass for the first 25 to 80 µs after the bias starts, so the ring runs at its settled speed when the start-up's trim search begins 150 µs after enable. The pulse generator is a time amplifier: each UP or DN pulse comes out 3.8 to 8.9 times wider over the 3-bit gain code, so the line shifts an edge by about five times the phase error (k_s r_D about 5). That keeps the whole-reference response flat whatever code the trim lands on, and divides the noise entering at PFD2 by k_s. The V-to-I's fine span is only ±1.2 % of the band's frequency over PFD2's ±7 ns (K_t/f_out 0.17 %/ns), and an 11-bit centering DAC in the V-to-I carries all the slow tuning within a band, so PFD2 sits near zero offset in lock. While PFD2 is past its span on the side the ring is pushing, the controller holds the integrating ring's steering (`hold`), so the ring does not wind up during a large restart error. The controller is SystemVerilog in `rtl/`; its integrator trim tracker and the ring's hold run inside the transistor loop through ngspice's `d_cosim` with Icarus Verilog. A real-number SystemVerilog model of every analog block (`model/`) runs around the controller under Icarus Verilog and Verilator, with its parameters measured from the block benches at the same corner.

## Results

The loop runs in the regime of the revised plan: k_s r_D about 5, a time-amplifying pulse generator, r_I/r_D about 0.045, K_t/f_out about 0.17 %/ns, anti-windup, and a 0.23 ns gain-trim step through the divider. Every figure below comes from the schematic (nothing is drawn yet) or the model, as its run says. "By hand" means the bench's script or deck started from the command line at that corner, which runs the same decks as `signoff run`. The block rows were run by hand on earlier commits with the same circuits but for the bias's start-up bypass, which leaves the bias's operating point unchanged to four digits (bias bench by hand). The osc, model, loop, buffer and logic rows come from the clean-clone CI run of `3bb0d2b`.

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
| tuning range (GHz) | 0.187 to 0.958 | 0.154 to 0.782 | 0.228 to 1.133 | 0.3 to 0.6 | osc bench, clean-clone CI run of `3bb0d2b` |
| least band overlap | 65.1 % | 54.7 % | 71.7 % | at least 8 % | osc bench, clean-clone CI run of `3bb0d2b` |
| ring drift at fixed codes, -40 to 125 °C | +1.47 % | -1.62 % | +4.00 % | ±5 % (project row) | osc bench, clean-clone CI run of `3bb0d2b` |
| K_t/f_out at N = 12 and 6 (%/ns) | 0.147, 0.177 | 0.153, 0.160 | 0.180, 0.198 | within ±20 % of tt | osc bench, clean-clone CI run of `3bb0d2b`, each point from a run of its own (`main_ring_bank_history`) |
| centering span | -29.2/+24.3 % | -26.5/+20.0 % | -30.3/+26.2 % | ±16 % | osc bench, clean-clone CI run of `3bb0d2b` |
| gain code for the 1.4 MHz crossover, N = 6 / 12 | 2 / 3 | 5 / 5 | 2 / 2 | code 0 to 7 | model bench, clean-clone CI run of `3bb0d2b`, model |
| bandwidth N = 6 / 12, whole reference | 1.35 / 1.58 MHz | 1.37 / 1.44 MHz | 1.36 / 1.39 MHz | 1 to 3 MHz | model bench, clean-clone CI run of `3bb0d2b`, model |
| peaking N = 6 / 12, whole reference | 0.31 / 0.29 dB | 0.03 / 0.01 dB | 0.14 / 0.14 dB | at most 2 dB | model bench, clean-clone CI run of `3bb0d2b`, model |
| standby relock | 1.38 µs | 2.10 µs | 1.20 µs | 3 µs | model bench, clean-clone CI run of `3bb0d2b`, model |
| worst ratio hop | 0.74 µs | 0.98 µs | 0.62 µs | 5 µs | model bench, clean-clone CI run of `3bb0d2b`, model |
| R4-6 grid, cases that miss | 3 of 48 | 14 of 48 | 4 of 48 | 0 (project) | model bench, clean-clone CI run of `3bb0d2b`, model |
| random jitter, 10 kHz to 25 MHz at 0.6 GHz | 92.0 ps | | | 15 ps at tt | model bench, clean-clone CI run of `3bb0d2b`, estimate from the schematic |
| output duty cycle, nominal | 48.1 to 48.7 % | 47.9 to 48.7 % | 47.8 to 48.5 % | 45 to 55 % | buffer bench, clean-clone CI run of `3bb0d2b`, schematic |
| output duty cycle, 20 mismatch samples at tt | 46.8 to 49.4 % | | | 45 to 55 % | buffer bench, clean-clone CI run of `3bb0d2b`, schematic |
| controller testbench | 231 checks (stand-in) and 182 (model), 0 failed | | | 0 failures | logic bench, clean-clone CI run of `3bb0d2b`, Icarus |
| outputs unknown after reset | 0 | | | 0 | logic bench, clean-clone CI run of `3bb0d2b`, Icarus |
| start-up coarse trim from a drained filter, from bias off, with the bias settled | 82, 82, 82 | 137, 137, 137 | 48, 48, 48 | within 1 code of settled, no failed flag (project) | model bench, clean-clone CI run of `3bb0d2b`, bias start-up from the schematic |
| time from enable to calibrated | 2.47 ms | 2.29 ms | 2.84 ms | | model bench, clean-clone CI run of `3bb0d2b`, bias start-up from the schematic |
| lock (worst distance from the mean in the window 0.5 to 0.8 µs) | locked (67 ps) | locked (53 ps) | locked (41 ps) | within 100 ps | loop bench, clean-clone CI run of `3bb0d2b`, schematic |
| settled by (after the ring start) | 0.42 µs | 0.46 µs | 0.38 µs | | loop bench, clean-clone CI run of `3bb0d2b`, schematic |
| static phase error | 88 ps | 73 ps | 30 ps | 150 ps (stretch) | loop bench, clean-clone CI run of `3bb0d2b`, schematic |
| power at 0.6 GHz | 3.69 mW | 3.04 mW | 4.34 mW | 10 mW at tt | loop bench, clean-clone CI run of `3bb0d2b`, schematic |
| reference spur | -44.1 dBc | -57.8 dBc | -44.0 dBc | -32 dBc (stretch -35) | loop bench, clean-clone CI run of `3bb0d2b`, schematic |
| K_t at the loop's point, gain code wanted / set | 0.95 MHz/ns, 3.6 / 4 | 1.01 MHz/ns, 5.2 / 5 | 1.21 MHz/ns, 1.5 / 1 | code 0 to 7 | loop bench, clean-clone CI run of `3bb0d2b`, schematic |
| integrator preset error in the lock state, change at half the step | +18.1 ppm, +34.1 ppm | +58.8 ppm, +35.2 ppm | +30.1 ppm, +29.9 ppm | within 200 ppm | loop bench, clean-clone CI run of `3bb0d2b`, schematic |
| main ring after centering, settled, against N f_ref | +215 ppm | +20 ppm | -2,407 ppm | | loop bench, clean-clone CI run of `3bb0d2b`, schematic |
| frequency step of 1,000 ppm: peak, shift of the static error | 182 ps, +176 ps | 171 ps, +150 ps | 193 ps, +154 ps | | loop bench, clean-clone CI run of `3bb0d2b`, schematic |
| model against the lock run, phase step / frequency step | 43.5 % / 24.1 % | 55.5 % / 136 % | 42.6 % / 178 % | at most 20 % | loop bench, clean-clone CI run of `3bb0d2b`, model against schematic |

Every block's shortest bench ran once at the four crossings of the specification's ranges. The misses (the pulse generator at slow and at ss 1.14 V -40 °C, the PFD's reset there, the band step) are in `signoff/pending` with their notes. The bias start-up deck and the start-up's trim search also ran at seven crossings, each on its corner's ring parameters, and found the settled code every time (`doc/notes/bias-start-bypass.md`).

The lock run works at a 50 ps step with every preset at that step (`doc/notes/loop-lock-step.md`). Its presets come from settled osc runs: the centering code starts from the block parameters and moves by the secant of its last two runs, and the integrator trim is moved by what the lock-state bench shows. The lock deck's operating point takes a 100 TΩ shunt on every node. At 1 TΩ the shunt ran the integrating ring 1.2 % slow at fast, which is why the clean-clone CI run of `be4e499` did not lock there (`doc/notes/loop-slow-operating-point.md`).

The lock transient below is the tt lock run of the clean-clone CI run of `3bb0d2b` (phase error at each reference edge and the filtered control). The 0.5 ns phase step undershoots to -325 ps and then settles with the loop's zero, and the reference's 1,000 ppm step at 0.8 µs after the start moves the static error by 176 ps. The loop locks at tt, slow and fast. At fast the centering preset still leaves the main ring 2,407 ppm below N f_ref, because the plates of the switched-out band units are held only by leakage and the ring's settled frequency does not follow the centering code smoothly (`main_ring_bank_history`). The model beside the run misses both agreement rows. A step of one V-to-I input kicks the stage's own bias line through its tails, so the transistor loop answers PFD2 about two cycles late and undershoots twice as far as the model (`doc/notes/v2i-common-kick.md`, `doc/notes/loop-model-agreement.md`). The tuning curves and the phase noise by source are those named under each plot.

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

Both create the project's Python environment in `build/venv` from `requirements.txt` on first use. Other targets: `make osc` (oscillator bench at tt), `make lock-offband` (lock with the band one step off its best), `make rtl-synth` (Yosys synthesis of the controller, fails on a latch), `make plots`. The jitter estimate alone runs with `python3 scripts/jitter.py --corner tt`, the model bench with `python3 scripts/model.py --corner tt`, and its start-up trim search alone with `--start-only`.

CI runs `.ci/run`, which checks the tools and calls `make test`. It needs ngspice 45 with the `ivlng` code model, Icarus Verilog, Verilator, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

The CPU of each bench in the clean-clone CI run of `3bb0d2b` (empty HOME, 8 cores, up to 8 benches side by side, each with its block runs three at a time):

| bench | CPU a corner (s) |
|---|---|
| loop: block parameters, presets and alignment, lock run of 1.4 µs | 2,301 at tt (587, 566 and 1,148), 2,189 at slow (565, 623 and 1,001), 2,418 at fast (585, 580 and 1,253) |
| model: block parameters, model, jitter estimate at tt | 1,090 at tt (593, 96 and 401), 664 at slow, 693 at fast |
| osc | about 600 a corner by hand (the bench prints no CPU figure) |
| buffer, with 20 mismatch samples at tt | 16 at tt and 356 for the samples, 22 at slow, 28 at fast |
| logic (once) | 244 |

That run took 3,094 s of wall time (the spec benches 2,256 s, then the planted faults 711 s) and 16,488 s of CPU, and ended `SIGNOFF OPEN` with every failed row in `signoff/pending`. It stays within 60 minutes but not within 240 CPU minutes (275), the loop bench at fast took 40.3 minutes against 40 and the model bench at tt 18.2 minutes against 15 (`dr10_cpu`). On a 2-core machine the same CPU would take well over the two hours that CI allows. Benches share no results, so the loop and model benches each measure the block parameters, and the planted faults rerun the model bench (two faults, three corners each), the buffer bench and the logic bench.

## Sign-off

`signoff` is the sign-off tool this project needs. It runs the benches of `signoff/spanlock.toml` at the typical, slow and fast corners (the logic bench once) and holds each figure to the limits in `signoff/spanlock.limits.toml`, an exact copy of the locked limits, and to the project's own rows (ring drift and the start-up's trim search). Only a last line of `SIGNOFF PASS` is signed off. Every limit not met yet, and every part of the specification not built yet, is listed with its reason in `signoff/pending`, which `make test` prints after the run. `signoff/main_ring.limits.toml` is the locked copy for the drawn main ring's own configuration, which comes with its layout.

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
