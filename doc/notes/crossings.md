# Corner crossings of the blocks

The specification's corners pair slow transistors with a low supply, heat and wcs passives, and fast transistors with a high supply, cold and bcs passives. We ran each block's shortest bench once, by hand, at the four crossings that those corners leave out:

| crossing | transistors | supply | temperature | rppd and cmim | runner options |
|---|---|---|---|---|---|
| slow and cold | ss | 1.14 V | -40 C | wcs | `--corner slow --temp -40` |
| fast and hot at low supply | ff | 1.14 V | 125 C | bcs | `--corner fast --temp 125 --vdd 1.14` |
| slow transistors, fast passives | ss | 1.14 V | 125 C | bcs | `--corner slow --res bcs --cap bcs` |
| fast transistors, slow passives | ff | 1.26 V | -40 C | wcs | `--corner fast --res wcs --cap wcs` |

Every figure below is from the schematic with estimated wire loads.

## pfd and ref_buffer

The pfd bench (`benches/pfd.sp`) also carries the reference buffer, so one set of runs covers both. It was run at dt of +1, -1 and 0 ns for the reset width, at +3 and -3 ns for `lead` and `wide`, and at +50 and -50 ps for the dead zone. The reset width is the narrower of UP and DN at the main detector. PFD2 drives the ripple filters and gives a narrower pulse, listed for reference. The buffer figures are the delays from the source's rising edge to `ref_p` rising and from its falling edge to `ref_n` rising.

| crossing | reset width (ps) | PFD2 narrow pulse (ps) | UP minus DN at +50 / -50 ps | `lead`, `wide` at +3, -3, 0 ns | ref_p, ref_n delay (ps) | result |
|---|---|---|---|---|---|---|
| slow and cold | 229 to 245 | 207 to 211 | +53 / -61 ps | right | 293, 270 | pass |
| fast and hot at low supply | 141 to 162 | 139 to 146 | +58 / -65 ps | right | 194, 184 | miss, reset under 150 ps |
| slow transistors, fast passives | 217 to 242 | 196 to 203 | +58 / -63 ps | right | 293, 275 | pass |
| fast transistors, slow passives | 129 to 140 | 128 to 132 | +52 / -60 ps | right | 162, 152 | miss, reset under 150 ps |

For comparison, the same bench at the corners gives 166 to 182 ps at tt, 226 to 252 ps at slow and 122 to 138 ps at fast. Both misses are the fast-corner shortfall that `doc/notes/pfd-reset-window.md` explains, and they were not mended. No dead zone shows at any crossing. The two signs at 50 ps differ in size by 5 to 8 ps, which is the detector's offset of 3 to 4 ps towards DN at zero error, with the same sign at every crossing. The buffer works at every crossing, and its two outputs stay within 23 ps of each other, so it needs no change.

## divider

The divider bench (`benches/divider.sp`) was run at 0.8 GHz, the divider's clock limit, for every N from 5 to 13, first with a one-period change to N+1 (N-1 for 13) and then to N-1 for N from 6 to 12. A run passes when the divider counts N, then the changed ratio for one period, then N again, each within 0.01 clock cycles.

| crossing | ratios, one period to N+1 | ratios, one period to N-1 | clock to out (ns) | power (mW) | result |
|---|---|---|---|---|---|
| slow and cold | 9 of 9 exact | 7 of 7 exact | 0.279 to 0.284 | 0.042 to 0.055 | pass |
| fast and hot at low supply | 9 of 9 exact | 7 of 7 exact | 0.193 to 0.197 | 0.048 to 0.061 | pass |
| slow transistors, fast passives | 9 of 9 exact | 7 of 7 exact | 0.287 to 0.294 | 0.040 to 0.051 | pass |
| fast transistors, slow passives | 9 of 9 exact | 7 of 7 exact | 0.156 to 0.159 | 0.068 to 0.087 | pass |

The divider bench keeps `rshunt=1e12` (see `divider-cold-op.md`), and every run at slow and cold found its operating point with it.

## ripple_filter

The filter bench (`benches/filter.sp`, the one-pole filter loaded by the V-to-I's input pair) gives the loaded pole, the attenuation at 50 MHz, the group delay and the ripple at the V-to-I input.

| run | loaded pole (MHz) | at 50 MHz (dB) | group delay (ns) | ripple (mV) | result |
|---|---|---|---|---|---|
| tt | 10.87 | -13.5 | 14.7 | 359 | pass |
| slow | 9.01 | -15.0 | 17.7 | 286 | pass |
| fast | 13.19 | -11.9 | 12.1 | 450 | pass |
| slow and cold | 9.24 | -14.8 | 17.2 | 293 | pass |
| fast and hot at low supply | 12.86 | -12.1 | 12.4 | 399 | pass |
| slow transistors, fast passives | 12.96 | -12.0 | 12.3 | 403 | pass |
| fast transistors, slow passives | 9.18 | -14.9 | 17.3 | 321 | pass |

The pole stays at or below 13.5 MHz and the delay under the 30 ns latency budget at every crossing. The rppd sets the pole, so the passive corner moves it and the transistor corner barely does.

## int_ring trim ends

The int_ring bench (`benches/int_ring.sp`, compensated bias, steering legs quiet) was run at trim 0 with fine 0 and at trim 255 with fine 63. The trim must bracket 50 MHz with 5 % to spare, so the low end must be at most 47.5 MHz and the high end at least 52.5 MHz.

| run | trim 0, fine 0 (MHz) | trim 255, fine 63 (MHz) | result |
|---|---|---|---|
| slow | 31.97 | 62.42 | pass |
| fast | 40.32 | 88.26 | pass |
| slow and cold | 31.29 | 62.83 | pass |
| fast and hot at low supply | 42.17 | 88.67 | pass |
| slow transistors, fast passives | 45.59 | 84.37 | pass |
| fast transistors, slow passives | 28.02 | 62.10 | pass |

The tightest end is the low end with slow transistors and fast passives (45.6 MHz, 9 % below 50 MHz), because the bias's rppd sets the ring current there.

## main_ring with the V-to-I and the centering DAC

The main ring was run on the osc deck (`benches/osc.sp`) through the osc bench's own tuning and gain runs in `scripts/osc.py`, with the crossing's header from `scripts/sim.py` and one worker. Every band was run at mid-range and at both ends (code 0 with -7 ns of PFD2 offset, code 2047 with +7 ns), then the bands nearest 300 and 600 MHz at ±7 ns and at codes 0 and 2047 with zero offset. The drift sweep was left out, because each crossing is already a temperature end. The band step is the largest ratio of adjacent mid-range frequencies, and "reach" is what codes 0 and 2047 give at zero offset in the bands nearest 300 and 600 MHz. K_t/f_out is the chord over ±7 ns at mid code, given for the bands nearest 600 and 300 MHz. The tt row was run the same way.

| run | tuning range (GHz) | least overlap | largest band step | bands nearest 300, 600 MHz (mid) | reach (MHz) | K_t/f_out (%/ns) | fine span near 600 MHz | centering span | result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.181 to 1.024 | 82.6 % | 7.5 % | 14 (305), 4 (612) | 221 to 374, 448 to 749 | 1.04, 1.07 | -7.6/+6.9 % | -26.8/+22.3 % | pass |
| slow and cold | 0.149 to 0.846 | 76.5 % | 10.6 % | 11 (306), 2 (594) | 221 to 375, 430 to 725 | 0.79, 0.83 | -6.4/+4.6 % | -27.6/+22.0 % | miss, K_t/f_out 24 % below tt and a band step over 8 % |
| fast and hot at low supply | 0.244 to 1.062 | 51.9 % | 7.3 % | 15 (344), 7 (585) | 276 to 384, 470 to 651 | 1.09, 1.11 | -8.6/+6.7 % | -19.7/+11.3 % | miss, centering span +11.3 % |
| slow transistors, fast passives | 0.204 to 0.972 | 63.5 % | 7.1 % | 15 (306), 5 (596) | 235 to 354, 461 to 689 | 0.95, 0.98 | -7.4/+6.0 % | -22.6/+15.5 % | miss, centering span +15.5 % |
| fast transistors, slow passives | 0.161 to 0.982 | 88.0 % | 8.0 % | 13 (293), 3 (604) | 210 to 366, 433 to 753 | 1.00, 1.02 | -7.3/+6.8 % | -28.3/+24.7 % | pass |

Every band oscillates at all three points at every crossing, the tuning and overlap rows hold with a wide margin, and the band plan still reaches 300 and 600 MHz at zero PFD2 offset with the centering code at each of them. The misses are against the architecture's figures for the blocks. K_t/f_out must stay within ±20 % of tt, the centering DAC must give ±16 %, and DR-8 asks for band steps of 8 % or less. Their causes are in `v2i-crossing-cold-gain.md`, `v2i-crossing-center-hot.md` and `main_ring-crossing-band-step.md`, and none was mended, because each needs the V-to-I's degeneration, its DAC cascode or the band bank to change. At slow and cold the deck needs `rshunt=1e12` to find its operating point (`pulse_gen-cold-op.md`).

## V-to-I input pair

The V-to-I's resized pair was checked with the v2i deck (`benches/v2i.sp`, current against the input difference and the code) and the headroom deck (`benches/v2i_headroom.sp`). The headroom deck sweeps the PFD2 span of ±0.42 V at mid code and prints the least saturation margin, vds less the model's vdsat, of each device in the signal path. A negative margin is a device in triode. It also prints the `dac` node at code 2047. The fine span is the control current at -0.42 and +0.42 V against zero, and the DAC figures come from the bench's own DAC check in `scripts/osc.py`.

| run | pair margin (mV) | tail margin (mV) | copy Mnm, cascode Mnmc margin (mV) | `dac` at code 2047 (mV) | current span at ±0.42 V | DAC code 0, 2047 against 1024, worst DNL | result |
|---|---|---|---|---|---|---|---|
| tt | 70 | 249 | 119, 171 | 170 | -10.1/+9.4 % | 0.665, 1.320, 0.12 LSB | pass |
| slow | 49 | 198 | 54, 94 | 127 | -10.4/+9.6 % | 0.675, 1.298, 0.16 LSB | pass |
| fast | 72 | 342 | 139, 291 | 178 | -10.8/+10.0 % | 0.665, 1.322, 0.28 LSB | pass |
| slow and cold | 93 | 113 | 258, -15 | 292 | -8.1/+7.4 % | 0.669, 1.319, 0.24 LSB | pair pass, span low |
| fast and hot at low supply | 23 | 341 | -51, 282 | 38 | -12.0/+10.5 % | 0.738, 1.177, 0.43 LSB | pair pass, DAC span short |
| slow transistors, fast passives | 45 | 199 | 55, 34 | 131 | -12.0/+11.0 % | 0.676, 1.295, 0.16 LSB | pass |
| fast transistors, slow passives | 74 | 344 | 138, 332 | 175 | -8.7/+8.1 % | 0.664, 1.323, 0.34 LSB | pass |

The pair stays saturated over the whole span at every crossing, with 23 mV left at ff and 125 C, and the control current rises with the input everywhere, so K_t keeps its sign. The DAC is monotonic at every crossing. Two devices around the pair leave saturation. At ff and 125 C the copy Mnm falls into triode at the far end of the span, and at ss and -40 C the cascodes Mnmc and Mcas sit at -15 and +3 mV, because `ictl_p` is only 0.41 V there while `vcas` is 0.77 V. Neither shows in the oscillator gain or the DAC steps of the osc runs above. The span lost at slow and cold and the short DAC span at ff and 125 C are the two V-to-I misses of the main ring table.

## vcdl

The line bench (`benches/vcdl.sp`) was run with ring and line on one trim near 50 MHz at each crossing, taken from the int_ring trim ends above by linear interpolation and moved once where the first run landed more than 1 % away. `expect` was set within 0.1 % of the ring period that the run measured, because the shares move with where the pulses land in the transit (`vcdl-crossing-delay.md`). The width code is 5 and fine is 32. At the corners the same bench gives D/T of 0.91, 0.93 and 0.89, su and sd shares of 0.97 and 0.95, 0.85 and 0.89, and 0.97 and 0.92, and r_I/r_D of 0.029, 0.028 and 0.034 at tt, slow and fast.

| crossing | trim, ring (MHz) | D/T | r_D su, sd | su against sd | r_I/r_D | result |
|---|---|---|---|---|---|---|
| slow and cold | 151, 49.50 | 1.002 | 0.94, 0.91 | +3 % | 0.019 | pass, r_I low |
| fast and hot at low supply | 35, 49.75 | 0.883 | 0.94, 0.92 | +2 % | 0.035 | miss, D/T under 0.9 |
| slow transistors, fast passives | 20, 49.67 | 0.922 | 0.90, 0.88 | +3 % | 0.030 | pass |
| fast transistors, slow passives | 164, 50.35 | 0.902 | 0.89, 0.92 | -3 % | 0.036 | pass |

The line must delay one ring period ±10 % with both shares near 0.9 and within 10 % of each other. Only the delay at ff and 125 C misses, by the same shortfall as the fast corner, and DR-2 leaves the loop safe up to ±15 %. The integrating ring's share is low at slow and cold (r_I 0.021 up and 0.013 down), which would put the loop zero near f_c/7. At slow and cold the deck needs `rshunt=1e10` (`pulse_gen-cold-op.md`).

## out_buffer

The buffer bench (`scripts/buffer.py` on `benches/buffer.sp`) was run with the crossing's header. It picks the band nearest 0.3 and 0.6 GHz at mid control and mid centering code, moves the control only where no band comes within 4 %, and measures the duty cycle of 8 cycles at the 100 fF output with the real divider on `div_clk`. A run passes when the output toggles at both frequencies and every cycle's duty is within 45 to 55 %.

| crossing | near 0.3 GHz: band, frequency, duty | near 0.6 GHz: band, frequency, duty | duty range | result |
|---|---|---|---|---|
| slow and cold | 11, 306.0 MHz, 49.0 % | 2, 590.2 MHz, 47.8 % | 47.7 to 49.0 % | pass |
| fast and hot at low supply | 15, 314.5 MHz, 48.3 % | 7, 582.6 MHz, 48.1 % | 48.1 to 48.3 % | pass |
| slow transistors, fast passives | 15, 306.0 MHz, 48.6 % | 5, 595.8 MHz, 48.0 % | 47.9 to 48.6 % | pass |
| fast transistors, slow passives | 13, 293.3 MHz, 48.5 % | 3, 602.9 MHz, 47.2 % | 47.1 to 48.5 % | pass |

The corners give 47.9 to 48.8 %, so the crossings move the duty by at most 0.8 points. At ff and 125 C the bench's slowest band at its slow control end is 314.5 MHz, because the bench holds the centering code at mid-range. The osc runs above reach 276 MHz there with the code. At slow and cold the run used `rshunt=1e12` as the divider bench does.
