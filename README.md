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

RESULTS_TABLE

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
