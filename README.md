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

The revised blocks are in the signed-off netlist, and the whole loop locks on transistors at tt, slow and fast from preset codes, with the integrator trim logic acting through `d_cosim`. Around the model the controller calibrates at every corner, and relock from standby and the worst ratio hop settle within 2.7 µs. The bandwidth and peaking rows, measured on the whole reference, and the jitter estimate are still far from their limits. Every figure below comes from the schematic (nothing is drawn yet) or the model, as its run says. "By hand" means the bench's script started from the command line at that corner (`--corner`), which runs the same decks as `signoff run`. The clean-clone CI run gave the same osc, loop and model figures as the hand runs, to every printed digit that was compared (lock, static error, spur, power, tuning, drift, relock, hop, bandwidth, peaking, jitter).

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| tuning range (GHz) | 0.181 to 1.024 | 0.152 to 0.830 | 0.215 to 1.205 | 0.3 to 0.6 | osc bench by hand, schematic |
| least band overlap | 82.6 % | 66.9 % | 94.4 % | at least 8 % | osc bench by hand, schematic |
| ring drift at fixed codes, -40 to 125 °C | -0.73 % | +1.74 % | +3.70 % | ±5 % (project row) | osc bench by hand, schematic |
| K_t/f_out at N = 12 (%/ns) | 1.04 | 0.89 | 1.21 | within ±20 % of tt | osc bench by hand, schematic |
| centering span | -26.8/+22.3 % | -24.0/+17.7 % | -27.7/+24.0 % | ±16 % | osc bench by hand, schematic |
| lock (worst distance from the mean in the last 1 µs) | locked (77 ps) | locked (26 ps) | locked (22 ps) | within 100 ps | loop bench by hand, schematic |
| settled by | 2.58 µs | 2.52 µs | 1.94 µs | | loop bench by hand, schematic |
| static phase error | 338 ps | 110 ps | 682 ps | 150 ps (stretch) | loop bench by hand, schematic |
| power at 0.6 GHz | 3.68 mW | 3.11 mW | 4.62 mW | 10 mW at tt | loop bench by hand, schematic |
| reference spur | -53.2 dBc | -52.8 dBc | -45.2 dBc | -32 dBc (stretch -35) | loop bench by hand, schematic |
| reference spur, band one step off its best | | | -45.1 dBc (locked, 38 ps) | -32 dBc | `make lock-offband` by hand, schematic |
| oscillator gain K_t at the loop's point, wanted gain code | 6.43 MHz/ns, 4 | 5.47 MHz/ns, 5 | 7.33 MHz/ns, 3 | code 0 to 7 | loop bench by hand, schematic |
| integrator preset, lock-state shift and error | +148 ppm, -2.6 ppm | +96 ppm, +8.9 ppm | +300 ppm, -3.9 ppm | error within 25 ppm | loop bench by hand, schematic |
| line shares r_D up/down, r_I/r_D | 0.97/0.95, 0.029 | 0.85/0.89, 0.028 | 0.97/0.92, 0.034 | about 0.9, within 10 % | vcdl bench by hand, schematic |
| ripple filter pole, delay | 10.9 MHz, 14.7 ns | 9.0 MHz, 17.7 ns | 13.2 MHz, 12.1 ns | at most 13.5 MHz | filter deck by hand, schematic |
| CPU of the transistor lock run | 2,786 s | 2,534 s | 3,066 s | 15 min (DR-10) | loop bench by hand |
| model against the transistor lock run, phase step | 20.0 % | 37.2 % | 11.7 % | at most 20 % | loop bench, CI run, model against schematic |
| gain code after trim, N = 6 / 12 | 4 / 4 | 5 / 6 | 3 / 3 | | model bench, CI run, model |
| bandwidth N = 6 / 12, whole reference | 0.92 / 0.91 MHz | 0.79 / 0.42 MHz | 1.63 / 1.61 MHz | 1 to 3 MHz | model bench, CI run, model |
| peaking N = 6 / 12, whole reference | 0.13 / 0.18 dB | 0 / 0 dB | 2.65 / 2.67 dB | at most 2 dB | model bench, CI run, model |
| main loop alone, N = 12 | 1.42 MHz, 1.22 dB | 1.54 MHz, 1.20 dB | 1.33 MHz, 1.33 dB | | model bench, CI run, model |
| standby relock | 1.74 µs | 0.94 µs | 1.70 µs | 3 µs | model bench, CI run, model |
| worst ratio hop | 1.86 µs (8 to 9) | 1.68 µs (9 to 10) | 2.68 µs (6 to 7) | 5 µs | model bench, CI run, model |
| random jitter, 10 kHz to 25 MHz at 0.6 GHz | 203 ps | | | 15 ps at tt | jitter script in the model bench by hand, estimate from the schematic |
| output duty cycle, nominal | 48.1 to 48.8 % | 48.0 to 48.7 % | 47.9 to 48.6 % | 45 to 55 % | buffer bench by hand, schematic |
| output duty cycle, 20 mismatch samples at tt | 47.2 to 49.3 % | | | 45 to 55 % | buffer bench, CI run, schematic |
| controller testbench | 184 checks (stand-in) and 177 (model), 0 failed | | | 0 failures | logic bench by hand, Icarus |
| controller testbench around the model with the corner's parameters | 177 checks, 0 failed | 177, 0 failed | 177, 0 failed | 0 failures | controller bench by hand on the parameter files of the last CI run, Icarus |
| outputs unknown after reset | 0 | | | 0 | logic bench by hand, Icarus |

Two changes made the revised core lock. The integrator trim preset is now corrected with the ring and line driven by the transistor detector and pulse generator as in lock (`doc/notes/loop-lock-preset.md`), because the pulse generator's common offset shifts the locked ring by 100 to 700 ppm. The V-to-I's pair now stays saturated at the loop's operating point and its degeneration is an rhigh resistor, which brought K_t at slow from 3.6 to 5.5 MHz/ns (`doc/notes/v2i-pair-headroom.md`), and the line's inverters were resized so that both steering signs agree within 5 % (`doc/notes/vcdl-su-share-corners.md`). The start still swings from +2 ns to about -3.8 ns before it settles, and at tt the phase error drifts by about 120 ps/µs at the end of the run (`loop_start_transient` in `signoff/pending`).

The bandwidth row is measured as the specification asks, by phase-modulating the whole reference. Because the reference's falling edge is PFD2's input, that transfer is L/(1 + L) times (1 - 1/P), which meets the row only for k_s r_D near 0.56 after trim. The 3-bit gain code lands at 0.60, 0.65 and 0.47 on these blocks (`doc/notes/model-reference-at-pfd2.md`, design review B-1 and P-1 to P-7). The jitter estimate is dominated by flicker of the integrating ring's own mirror, the V-to-I and the bias, each multiplied by the integrator's transfer below the loop zero (`doc/jitter.md`).

The lock transient of a hand run at tt (phase error at each reference edge and the filtered control) and the tuning curves of every band at tt (osc deck by hand, seven control points a band) are below, with the phase noise by source from the jitter estimate.

![lock transient](doc/lock_transient.png)

![tuning curves](doc/tuning_curves.png)

![phase noise by source](doc/phase_noise.png)

Every block's shortest bench also ran once at the four crossings of the specification's ranges (slow and cold, fast and hot at 1.14 V, and the passives against the transistors). The main ring, line, output buffer and V-to-I keep working there, and the figures that miss (K_t at slow and cold, the centering span at fast and hot, one band step at slow and cold, the line's D/T at fast and hot) are listed with their notes (`doc/notes/crossings.md`). The two-run split of the lock run was built and tried at every corner and not kept (`doc/notes/loop-two-run-split.md`).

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

The last whole clean-clone run of `.ci/run` (empty HOME, 8 cores, with a hand loop run and model runs sharing the machine for part of it) took 89 minutes: 69 minutes for the sign-off's spec check and 19 minutes for its three faults. Its spec check ended open, with 16 of 28 items passed and every failure on the pending list. The logic and output-buffer faults were caught, and the integrating-ring fault was not (`spanlock:faults:int_ring_sd_leg_length` in `signoff/pending`), so that run ended `SIGNOFF FAIL`. That fault is now listed in the pending file, which turns its item from failed to open. The final commit differs from the one that ran only in that file, this README and the notes, and no whole run of it was made before the stop. The CPU of the whole run was 292 minutes, over the 200 minutes that would keep CI within 120 minutes on a 2-core machine (`dr10_cpu` in `signoff/pending`):

| bench | CPU in the CI run (s) |
|---|---|
| loop, three transistor lock runs with their block runs and the model's parameters | 11,059 (3,638 at tt, 3,425 at slow and 3,996 at fast) |
| model, with the jitter estimate at tt | 1,933 |
| fault of the integrating ring, model bench at three corners | 2,127 |
| buffer, three corners and 20 mismatch samples | 880 |
| logic | 150 |
| osc, the other two faults, unit tests and testbenches | the rest, about 1,400 |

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
