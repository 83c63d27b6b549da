# Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the loop's random jitter is an estimate. We take each ring's impulse sensitivity from charge kicks in one transient, the device noise from `.noise` at frozen points along the ring's cycle, and refer every source to the output through its own loop transfer. `scripts/jitter.py` does all of it and prints `jitter_rms_ps`, the rms output jitter from 10 kHz to 25 MHz at 0.6 GHz and N = 12, with each source's share.

## Ring phase noise

The kick benches (`benches/isf_int_ring.sp`, `benches/isf_main_ring.sp`) run the ring on its real bias and loads and inject a short current pulse into one node every few cycles, each kick at a new place in the cycle. A least-squares fit of the rising edges, with one step per kick, gives the phase shift per coulomb g(x) = Γ(x)/q_max at 24 to 40 points of the cycle. We never need q_max itself.

The noise benches (`benches/noise_int_ring.sp`, `benches/noise_main_ring.sp`) hold every ring node at its voltage from the same transient at 20 points of the cycle, solve the operating point and run `.noise` with the default solver. The held current of the kicked node is read through a unit transresistance, so the per-device contributions are that node's short-circuit noise currents. Each device is sorted into a group:

| group | devices | how it enters |
|---|---|---|
| local | the kicked stage | uncorrelated copy on every node, white part through Γ_rms, flicker through the effective Γ_dc (the mean of g times the sign of the held current) |
| mirror, bias, V-to-I, filter | the ring's own mirror, the bias block, the V-to-I and the ripple filters | reach every node at once, so they add coherently over the nodes |

With one-sided PSDs, the white part gives S_φ(f) = N mean(g² S_i) / (2πf)², and L(f) is S_φ/2. Shared sources are scaled to the d ln f / d ln I that two short runs measure with a small current drawn from the bias input (integrating ring) or from `ictl_p` (main ring), because the main ring's shared starver nodes hold part of its state and the kicked node alone does not see all of it (`doc/notes/jitter-main-ring-kicks.md`).

## Loop transfer

The open loop is L(s) = K_t k_s (r_I/(sT) + r_D) H_f(s) exp(-s t_d) / (N f_ref s), with H_f the two loaded filter poles and t_d half a reference period plus 1 ns for the detectors. In edge time at the output, the transfers are:

| entry point | sources | transfer |
|---|---|---|
| main ring | its devices, V-to-I, filter, its bias | 1/(1+L) |
| PFD2 | integrating ring, its mirror and bias, delay line, PFD2 | L/(1+L) / (k_s (r_I/(sT) + r_D)) |
| main PFD | main PFD, pulse generator, divider | L/(1+L) |
| reference | rising edge at the main PFD, falling edge at PFD2 | L/(1+L) (1 - e^(sT/2)/P), with P = k_s (r_I/(sT) + r_D) |

The loop parameters are read from a JSON file under the names the block benches print (`k_t_mhz_per_ns`, `r_i`, `r_d` or `r_d_up` and `r_d_dn`, `preset_code`, `filter_pole1_mhz`, `filter_pole2_mhz`, and optionally `preset_trim`, `preset_fine`, `preset_band`, `ratio` and `loop_latency_ns`). `scripts/loop_presets_tt.json` holds the first transistor loop's presets at tt and `scripts/loop_targets.json` the revised loop of the architecture.

The delay line is taken as one ring period of the same stage. White noise gives each edge the ring's period jitter, and slow noise moves the delay by the fractional frequency noise times T, which is not integrated as in the ring. The detectors, divider and reference are not simulated. We assume 0.2 ps rms per edge for each PFD, 0.3 ps for the pulse generator and 0.3 ps for the divider, and a reference floor of -150 dBc/Hz at 50 MHz.

## Results at tt

These are estimates from the schematic at tt, integrating ring at mid trim (51.8 MHz, 353 µA) and main ring at band 4 (604 MHz), from `python3 scripts/jitter.py --corner tt`. The revised loop reuses the same ring results (`--from`).

| source | first loop (ps) | revised loop (ps) | gain revision (ps) | damped V-to-I reference (ps) | timed bias start-up (ps) | budget (ps) |
|---|---|---|---|---|---|---|
| integrating ring stages | 62.6 | 33.1 | 3.5 | 3.9 | 3.4 | 8 |
| its mirror | 221 | 116 | 14.8 | 16.6 | 14.7 | within the 8 |
| its bias (behind 3 kHz) | 941 (73) | 496 (46) | 5.5 | 6.2 | 5.5 | 3 |
| delay line | 51 | 22 | 1.0 | 1.1 | 1.0 | 4 |
| filter and V-to-I | 80 | 67 | 74.4 | 72.1 | 67.5 | 4 |
| main ring | 2.1 | 1.8 | 4.1 | 1.1 | 1.1 | 3 |
| other bias (V-to-I) | 138 | 116 | 68.8 | 63.7 | 60.3 | 2 |
| detectors and divider | 0.24 | 0.17 | 0.17 | 0.16 | 0.17 | 2 |
| reference | 0.52 | 0.13 | 0.21 | 0.20 | 0.21 | 1 |
| total (ring and line bias behind 3 kHz) | 983 (289) | 528 (186) | 102.7 | 97.9 | 92.0 | 15 |

The integrating ring alone, at 51.8 MHz:

| offset | stages (dBc/Hz) | mirror (dBc/Hz) | bias (dBc/Hz) |
|---|---|---|---|
| 10 kHz | -65.9 | -55.1 | -42.5 |
| 100 kHz | -94.2 | -83.2 | -70.6 |
| 1 MHz | -117.8 | -107.0 | -94.4 |

The first loop's presets are K_t 11.5 MHz/ns, k_s 0.75, r_I 0.016 and r_D 0.34 (crossover 0.84 MHz, in-band factor 3.9). The revised loop has K_t 6 MHz/ns, r_D 0.9 and r_I 0.025 (crossover 1.08 MHz, in-band factor 1.5). The centering DAC is not built and has no row yet.

The gain revision column comes from the model bench at tt by hand on the revised blocks (schematic, time-amplifying pulse generator, k_s 5.4 at code 3, r_I/r_D 0.042, K_t 0.99 MHz/ns at N = 12, integrating ring's ISF from 24 kicks). With T/(k_s r_I) at about 90 ns every source entering at PFD2 fell by 8 to 90 times, and what is left comes through the main ring: the V-to-I's output copies and the bias behind them move the ring's whole current, so the loop cannot suppress them above its bandwidth. Those are the next blocks to make quiet.

The last column is the model bench of the clean-clone CI run of `3bb0d2b` at tt, on the bias with its timed start-up bypass and the gain code that the bench chose there (estimate from the schematic). The bypass is open in lock, so it leaves the noise of the filtered bias as it was.

The bias block's flicker noise dominates everything, in the integrating ring through T/(k_s r_I) below the zero and in the main ring through the V-to-I (`doc/notes/jitter-bias-flicker.md`). Next come the integrating ring's own mirror (`doc/notes/jitter-ring-mirror.md`) and the V-to-I's output mirror (XMpp, XMpm, XMnn). In the revised loop the ring's stages give 20.6 ps of white and 25.9 ps of flicker jitter at 0.42 mW. Their noise falls as 1/P when every device and capacitor is scaled together, so 8 ps needs 17 times the current (6.0 mA, 7.3 mW) with the present device areas. With the flicker of the stage devices (mainly XNl and XPi) cut by a factor of 10 through gate area, 2.7 mA (3.3 mW) will do, and white noise alone sets a floor of 2.4 mA (2.8 mW). The −129 dBc/Hz at 1 MHz of the plan is right for 8 ps, but this stage needs about 4.7 mW to reach it.

![output phase noise by source](phase_noise.png)

## Running

```
python3 scripts/jitter.py --corner tt --dir build/jitter
python3 scripts/jitter.py --from build/jitter/spectra.json --params scripts/loop_targets.json
python3 scripts/plot_noise.py build/jitter
```

The first line runs both rings' benches (about 5.5 minutes of CPU) and writes `spectra.json` into its run folder. The model bench can call `jitter.estimate(presets, rundir, (header, cells))` with its own parameter table. Under signoff the corner header and cells come from the runner.

The last column is the model bench at tt by hand on the parameter file of the loop bench's run by hand after the V-to-I's DAC reference was damped (`doc/notes/v2i-reference-oscillation.md`), with the integrating ring's ISF from 16 kicks (`doc/notes/ci-jitter-cpu.md`). The reference's 32 MHz oscillation had rippled the main ring's kick run, so the main ring's own share and the V-to-I and bias shares that scale from its kicks moved by 5 to 70 %, while the total moved by 5 %.
