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

Every block is a hand-written ngspice subcircuit in `circuits/` on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors, with the reason for each size beside the device. The top `circuits/spanlock.sp` wires them. The controller is SystemVerilog in `rtl/` (sequencer, band search, gain trim, integrator trim and centering trackers, lock detector, standby and a register block, map in `rtl/registers.md`). Its integrator trim tracker runs inside the transistor loop through ngspice's `d_cosim` with Icarus Verilog. A real-number SystemVerilog model of every analog block (`model/`) runs around the controller under Icarus Verilog and Verilator, with its parameters measured from the block benches at the same corner.

## Results

The first cut of every analog block is in the signed-off netlist, and the whole loop runs on transistors with the integrator trim logic acting through `d_cosim`. At the typical and fast corners it locks within the 4 µs run from preset codes, with a large static phase error, and at the slow corner it is still swinging at the end. The controller passes its self-checking testbench around both a behavioural stand-in and the model, the output buffer meets its duty rows with mismatch, and the model rows and the jitter estimate are far from their limits on these blocks. Every figure below comes from the schematic (nothing is drawn yet) or the model, as its run says. "CI run" is `.ci/run` in a clean clone; "by hand" means the bench's script started from the command line at that corner.

CI_TABLE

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

CI_TIME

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
