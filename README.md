# spanlock

spanlock is a per-tile PLL clock generator for IHP SG13G2 at 1.2 V. It multiplies a 50 MHz reference by an integer ratio N from 6 to 12, so its output runs from 0.3 to 0.6 GHz. The loop has no charge pump and no loop capacitor. Its integral state is the phase of a small ring oscillator running at the reference frequency (the integrating ring), its proportional path is a current-starved delay line behind that ring, and a second phase detector turns the delayed ring edge into the control current of the main oscillator. The idea follows the VCO-based integrator of *High Speed Digital Sampling and Its Applications in PLLs* (J. Liang, University of Alberta, 2021), chapter 8, sections 8.2 and 8.3.

```
            +--------+  up/dn  +-----------+ su/sd  +-----------+        +---------+
 ref ---+-->|  PFD   |-------->| pulse gen |---+--->| int. ring |------->|  VCDL   |--+
        |   | (main) |         | (code+1)/8|   |    | 5 stages  |        |10 stages|  |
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

Every block is a hand-written ngspice subcircuit in `circuits/` on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors, with the reason for each size beside the device. The top `circuits/spanlock.sp` wires them. The bias is temperature compensated (a PTAT and a CTAT core summed, one mix for the rings and one for the V-to-I), and the bias of the integrating ring and the line is low-passed near 1 kHz. An 11-bit centering DAC in the V-to-I keeps PFD2 near zero offset, so the fast path keeps its ±7 % fine span for transients. The controller is SystemVerilog in `rtl/`; its integrator trim tracker runs inside the transistor loop through ngspice's `d_cosim` with Icarus Verilog. A real-number SystemVerilog model of every analog block (`model/`) runs around the controller under Icarus Verilog and Verilator, with its parameters measured from the block benches at the same corner.

## Results

LOOP_RESULTS_PARAGRAPH

Every figure below comes from the schematic (nothing is drawn yet) or from the model, as the last column says. "By hand" means the bench's script started from the command line at that corner (`--corner`), which runs the same decks as `signoff run`.

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| tuning range (GHz) | 0.179 to 0.995 | 0.142 to 0.772 | 0.222 to 1.207 | 0.3 to 0.6 | osc bench by hand, schematic |
| least band overlap | 79.4 % | 64.7 % | 88.3 % | at least 8 % | osc bench by hand, schematic |
| ring drift at fixed codes, -40 to 125 °C | -0.83 % | -1.49 % | +2.93 % | ±5 % (project row) | drift runs of the osc bench by hand, schematic |
| K_t/f_out at N = 12 (%/ns) | 0.96 | 0.79 | 1.11 | within ±20 % of tt | osc bench by hand, schematic, first V-to-I mix |
| centering span at zero offset | -26.6/+22.2 % | -24.0/+18.2 % | -27.0/+23.4 % | ±16 % | osc bench by hand, schematic |
LOOP_ROWS
| line delay over ring period | 1.001 | 1.013 | 0.984 | 1 ± 0.1 (DR-2) | vcdl bench by hand, schematic |
| line shares r_D up/down | 0.95/1.01 | 0.84/1.00 | 1.02/0.93 | about 0.9, within 10 % | vcdl bench by hand, schematic |
| ripple filter pole, delay | 10.9 MHz, 14.7 ns | 9.0 MHz, 17.7 ns | 13.2 MHz, 12.1 ns | at most 13.5 MHz | filter deck by hand, schematic |
| bandwidth N = 6 / 12, whole reference | 0.52 / 0.50 MHz | 0.36 / 0.52 MHz | model does not lock | 1 to 3 MHz | model bench by hand, model |
| peaking N = 6 / 12, whole reference | 0 / 0 dB | 0 / 0 dB | model does not lock | at most 2 dB | model bench by hand, model |
| main loop alone, N = 12 | 1.37 MHz, 1.55 dB | 3.14 dB | model does not lock | | model bench by hand, model |
| standby relock, hop | not run, calibration fails | not run | not run | 3 µs, 5 µs | model bench by hand, model |
| random jitter, 10 kHz to 25 MHz at 0.6 GHz | 184 ps (estimate) | | | 15 ps at tt | jitter script inside the model bench by hand, schematic |
| controller bench | 180 checks, 0 failed (stand-in); 173 checks, 0 failed (model) | | | 0 failures | logic bench under `signoff sim`, Icarus |
| reset test | 0 unknown outputs | | | 0 | logic bench under `signoff sim`, Icarus |
| output duty cycle, 20 mismatch samples | 46.99 to 49.29 % | 46.75 to 48.74 % (nominal and 3 samples) | 47.79 to 48.54 % (nominal) | 45 to 55 % | buffer bench, tt under `signoff sim`, slow and fast by hand, schematic |

The bandwidth row is measured as the specification asks, by phase-modulating the whole reference. Because the reference's falling edge is PFD2's input, that transfer is (L - G)/(1 + L) rather than L/(1 + L), and it has a lower bandwidth than the main loop alone (`doc/notes/model-reference-at-pfd2.md`, design review B-1). The jitter estimate is far over its row: flicker noise of the integrating ring's own mirror, of the V-to-I and of the bias dominate, each multiplied by the integrator's transfer below the loop zero (`doc/jitter.md`). The controller's calibration around the model fails on the parameters measured at each corner, so the relock and hop rows have no figure yet.

The lock transient of a hand run at tt (phase error at each reference edge and the filtered control) and the tuning curves of every band at tt (osc deck by hand, seven control points a band) are below, with the phase noise by source from the jitter estimate.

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

CI_TIME_PARAGRAPH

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
