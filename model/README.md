# Real-number model of the analog core

The model is one SystemVerilog module for each analog block, wired in `spanlock_core` exactly as `circuits/spanlock.sp` wires the subcircuits, with the same ports less `vdd` and `vss`. Analog nets are `real` and logic nets are `logic`. It runs under Icarus Verilog (`-g2012`) and Verilator (`--binary --timing`), either around the controller (`tb/ctrl_core_tb.sv`) or with a testbench that drives the pins itself (`tb/core_tb.sv`). Every parameter comes at run time from a flat file that `scripts/params.py` writes from the block benches at one corner, so nothing in the model is fitted by hand.

## Blocks

The oscillators are phase accumulators. Each keeps its phase at the last control change and the rate since then. When a control changes it banks the phase at the old rate and schedules its next toggle from the new rate, so an edge is never late or early by a time step. The delay line works the same way on progress instead of phase: every edge that enters is stamped with the line's progress at that moment and leaves when the progress has grown by one. Steering changes the speed of whatever is inside at that moment, which is what makes the proportional path act on one edge in transit and lets the DR-2 cases (line at 0.9 T and 1.1 T) show up in the model.

| block | model |
|---|---|
| `bias` | after `en` rises the ring and line sinks follow the start-up measured on the bias at the corner (`+bias_start=FILE`, a table of ns after `en` and fraction of the settled current), the other sinks step to 10 µA. `+bias_settled` steps every sink, for runs that start with the bias running, and a run given neither stops at time zero |
| `ref_buffer` | `ref_p` and `ref_n` follow `ref` after the measured buffer delays |
| `pfd` | tri-state detector with the measured reset pulse. `lead` samples `fb` at the `ref` edge. `wide` is set when `up` or `dn` is still high a threshold after the earlier edge and is cleared by the reset of a shorter pulse. The threshold is `pfd_wide_ns` (0.5 ns) for the main PFD and `pfd2_wide_ns` (about 5 ns) for the instance with `SECOND` set, PFD2 |
| `pulse_gen` | time amplifier: each output pulse starts with its input's leading edge and lasts k_s times the input width plus the channel's offset, both taken for the present code from the per-code table, and ends by `pgen_end_ns` after its leading edge whatever the input |
| `int_ring` | runs at the trimmed frequency times (I/10 µA)^s, where s = coarse step × (`ring_base_units` + trim) because the bias scales the base mirror and every trim unit alike, raised by `r_i_up` while `su` is high and lowered by `r_i_dn` while `sd` is high, both doubled by `gear` and neither while `hold` is high. The first rising edge comes T/2 plus the measured error after `run` rises |
| `vcdl` | delay `d_over_t` ring periods on the same trim and its own bias sink, speed raised by `r_d_up` while only `su` is high and lowered by `r_d_dn` while only `sd` is high (overlapping pulses cancel, as in the circuit) |
| `ripple_filter` | the loaded ladder as its two measured poles, stepped every 1 ns with the input's mean level over the step, so no pulse charge is lost |
| `v2i` | `ictl_p` carries the PFD2 offset in ns that the filtered difference stands for, `ictl_n` the centering DAC's fractional shift |
| `main_ring` | runs at the band's mid-range frequency times (1 + `ictl_n`) (1 + g `ictl_p`), where g = K_t/f is interpolated in log frequency between the bands nearest 300 and 600 MHz |
| `out_buffer`, `divider` | logic. The divider takes a new ratio when a cycle ends, its first rising edge comes N input edges after `rst` falls, and while `step` is high its edges come `divider_step_ns` later |

`spanlock_core` also checks three rules and counts each failure in `failures`, which every testbench prints as `assert_failures`. The first PFD2 pulse after a restart must be under 1 ns (DR-6), after taking off the shift that the loop itself gives that edge (the line's response to the main PFD's first pulses and any line delay error). The V-to-I inputs must stay below 0.6 V while PFD2 runs, and the divider may only be released with a ratio from 6 to 12.

## Parameter file

Each line holds a name and a value, with times in ns, frequencies in MHz and shares bare, and a line starting with `#` is a comment. The names and the bench figure each comes from are listed in the docstring of `scripts/params.py`. A name missing from the file stops the testbench at time zero. Four values in `spanlock_params` are not read from the file but set by a testbench for its own sweeps: `line_scale` (DR-2), `ring_offset_ppm` (DR-5), `main_offset_ppm` (a main ring started fast or slow, R2-6) and `kt_scale` (K_t spread, R4-6). `tests/cases/model_params_example.txt` is a hand-written file in the architecture's figures, for the tests and for trying the model without the block benches.

## Running

The model bench is `scripts/model.py`. Under signoff it measures the blocks at the corner first, and by hand `--from FILE` reuses a saved parameter file, for example:

```
python3 scripts/model.py --from build/hand/params_tt/params.txt --dir build/hand/model_tt
```

The bias start-up tables (`bias_start_drained.txt`, `bias_start_off.txt`) are measured with the parameters, or read from beside the `--from` file. `--start-only` runs the start-up's trim search alone. `--no-ctrl` runs the bench's own sequences only, and `--no-agreement` leaves out the Icarus and Verilator comparison. The bench prints the CPU of each part (`cpu_bandwidth_s`, `cpu_gain_counts_s`, `cpu_r46_s` and so on). Its small-signal figures come from `scripts/loopeq.py`, which `scripts/jitter.py` uses as well.

It builds each testbench once and runs every case by plusargs. The controller is taken from `rtl/` when `rtl/spanlock_ctrl.sv` is there, or from `--ctrl-rtl DIR`. Without it the bench drives the pins from `core_tb.sv` and prints `sequence_controller = 0`.

| figure | case |
|---|---|
| `bandwidth_nN_mhz`, `peaking_nN_db` | reference phase modulation of 100 ps on both edges, 0.2 to 6 MHz, gain code from the controller's calibration |
| `main_loop_bandwidth_nN_mhz`, `main_loop_peaking_nN_db` | the same with only the rising edge modulated, which is the main loop's L/(1+L) |
| `lsig_*` | the same figures from the small-signal L(s) of the architecture, for DR-11 |
| `ctrl_calibrated_us`, `ctrl_itrim_coarse` | time from the enable write until `busy` clears, and the coarse trim the start-up found, with the bias from the drained start-up table |
| `start_S_coarse`, `start_S_itrim_failed`, `start_S_trim_us` | the start-up's coarse trim search alone, from the drained filter (`drained`), from the bias-off operating point (`off`) and with the bias settled (`settled`): the code found, its failed flag and when the search ended after enable |
| `start_coarse_miss`, `start_itrim_failed` | the larger distance of the two starts' codes from the settled search's, and any failed flag of the three runs |
| `relock_us`, `relock_fast_us`, `relock_slow_us` | controller's standby and wake with kept codes, main ring restarted 2 % fast and 2 % slow |
| `hop_us`, `hop_worst_from`, `hop_worst_to` | controller's hops through all 42 ordered pairs of ratios 6 to 12, 7 µs each |
| `relock_ring_drift_us` | controller's wake after the integrating ring moved by +1,000 ppm in standby, and back (R2-2) |
| `ctrl_wander_pp_ps` | peak-to-peak phase error over the last 10 µs of a 20 µs locked run with the controller's trackers, no noise (R3-12) |
| `tb_relock_us`, `relock_nogear_us` | the testbench's own wake, with the gear on and off (DR-7) |
| `ring_fm_shift_ps`, `ring_fm_computed_ps`, `ring_fm_error_pct` | integrating ring frequency modulated by 1e-4 at 50 kHz, N = 12: divider edge modulation from the model and from the transfer −G/(s (1 + L)), and their difference (R3-8) |
| `count_nN_cC` | gain trim count at code C as the controller takes it: `lead` against zero from the first divider edge after a `step` of the divider (about 0.23 ns) up to and including the first edge against the step, mean of the step up and back down, from a static error nulled under 3 ps by offsetting the ring. The bench fails when the count rises with the code or the lowest code's is not 1.25 times the highest's |
| `gain_target_nN_cycles`, `gain_target_nN_code` | the count at a 1.4 MHz crossover, interpolated in log crossover between codes, for the controller's target, and the code nearest that crossover |
| `gain_ctrl_target_nN_cycles`, `gain_target_gap_nN_codes`, `gain_target_outside_nN` | the controller's own target (`GAIN_SUM_N6`, `GAIN_SUM_N12` over 8), how many codes the controller's walk lands from the model's code (clamped to 0 to 7, as the walk clamps), and 1 when the target lies outside the counts |
| `findings` | design findings of the bench (a controller target outside the counts or more than one code from the model's), each also written on stderr as a `model: finding:` line. A finding leaves the exit status at 0 |
| `r46_cases`, `r46_failures`, `r46_worst_relock_us`, `r46_worst_pfd2_ns` | R4-6 grid at N = 12 from the testbench's wake: restart errors ±1 and ±2 %, start errors 0 and ±1 ns, codes 0 and 7, K_t × 0.8 and × 1.2, with `ring_hold` acting. A case passes when it settles within 3 µs with every PFD2 pulse under 8 ns. Each missed case is written on stderr |
| `dr2_swing_ps` | largest phase swing in the last microsecond with the line at 0.9 T and 1.1 T and PFD2 held at −7, 0 and +7 ns, anti-windup off |
| `dr5_worst_ps` | largest locked phase excursion for trim fractions of 0.002, 0.01, 0.03 and 0.1 |
| `center_lsb_step_ps` | largest phase excursion after a one-LSB step of the centering code at N = 12, against the mean before it (R3-12) |
| `wander_pp_ps` | peak-to-peak phase error of a 12 µs locked run with no noise |
| `agree_*` | one lock case under both simulators, compared on divider edge count and settling time |

The testbench's own wake and hop sequences run the integrator trim tracker (`rtl/int_trim.sv`), the anti-windup (`rtl/ring_hold.sv`, `+hold=0` turns it off) and the controller's centering tracker (`rtl/center_track.sv`, `+center_fast=1`), whose fast gear steps 0.0625 % of the band frequency a cycle against the frozen side of PFD2 while `wide2` is set, armed by a restart or a held ring, until `wide2` has been clear for 16 cycles or it has made 8 steps, and halves its step at each reversal and after each 8 steps until the next restart (`doc/notes/model-center-fast-step.md`, `doc/notes/ctrl-hold-rearm.md`). A run with `+trace=FILE` writes one line per reference cycle (time, last PFD2 pulse, `wide2`, `lead2`, PFD2's side, `hold`, centering code, fast gear armed, `lead`) for looking into a single case. The controller testbench takes the same option and adds `wide` and the coarse trim while the loop runs.

A settling time is the time from the restart to the last reference edge whose phase error lies more than 100 ps from the mean of the step's last microsecond. A step that has not settled by its end prints `inf`.

Note that the reference's falling edge is PFD2's reference, so a reference phase change reaches the output both through the main loop and directly through PFD2 (`doc/notes/model-reference-at-pfd2.md`). That is why the bandwidth from the whole reference differs from the main loop's.

## Calling the model from the transistor benches

`model.phase_step(params_path, preset, start_error_ns, first_periods, main_release_periods, stop_us)` starts the model as the transistor lock run starts (ring on a reference rising edge, main PFD released `main_release_periods` later, first divider edge `start_error_ns` after the reference edge `first_periods` after the start, gear and the tracker's fast gear off) and returns the reference edge times from the start and the phase error at each. `model.frequency_step(params_path, preset, step_ppm, at_us, stop_us)` does the same through a reference frequency step, which the testbench takes as `+fstep_ppm` and `+fstep_at_us` (the reference period changes at the first rising edge after that time). `preset` holds `ratio`, `band`, `center`, `code`, `trim`, `fine` and `frac` (in 2^-18 fine steps), as the loop bench keeps them. `model.step_error_pct(model_errors, transistor_errors)` then gives the agreement: the rms difference of the two sequences, each about its own final value, over the rms of the transistor run's. A loop gain off by 2 gives more than 20 % and a swapped sign more than 150 %. The parameter file must be measured on the same netlist as the transistor run, because a block that changed in between (for example the V-to-I bias) moves the main ring's start frequency and the comparison with it.
