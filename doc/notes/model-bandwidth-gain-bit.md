# Bandwidth with a fourth gain bit aimed at k_s r_D

This is the fix that design review P-1 proposes, tried in the model. The pulse generator gets a fourth code bit, so k_s = pgen_gain (code + 1)/16 with codes 0 to 15, and the gain trim picks the code whose k_s r_D is nearest 0.56 in ratio, a tie going to the higher code. Here r_D is the mean of the line's two shares and pgen_gain is the pulse generator's measured gain, both from the parameter files of the present netlist at each corner (block benches by hand, schematic). The trim then picks code 8 at tt, 10 at slow and 8 at fast, and no corner is near a tie.

The model has a 3-bit code, so we emulated a 4-bit code c by the 3-bit code ⌊c/2⌋ and a parameter file whose pgen_gain is multiplied by ((c + 1)/16)/((⌊c/2⌋ + 1)/8). That factor is 0.9 for code 8 and 11/12 for code 10. The model's pulse generator makes each pulse pgen_gain (code + 1)/8 of its input width plus the channel's offset, so the emulation gives exactly the pulse widths of the 4-bit code, and the offsets stay as measured. The model figures come from the model bench's reference sweep (`Bench.bandwidth`, 13 frequencies from 0.2 to 6 MHz at 100 ps, Icarus) run by hand on that file with the code forced and without the controller. The small-signal figures are `closed_loop_whole` on the same file. We also give the small-signal form with the half-period term of P-2, L (1 − exp(sT/2)/P)/(1 + L), because PFD2 sees the reference's falling edge half a period early and the model transient includes that.

## Codes and figures at each corner

All figures are on the whole reference, bandwidth in MHz and peaking in dB, with K_t as in each corner's parameter file. The main loop column is the model sweep with the rising edge alone. The chosen code sits in the middle of each table, between the next lower and the next higher code. An odd code has the pulse widths of a 3-bit code, so its pgen_gain is not scaled, and those runs repeat the figures of the third attempt (for example 1.61 MHz and 2.67 dB at fast and N = 12 with code 7).

tt (pgen_gain 1.000, r_D 0.963, code 8 emulated by code 4 and pgen_gain 0.900):

| code | k_s r_D | N | crossover | small-signal | with half period | model | main loop, model |
|---|---|---|---|---|---|---|---|
| 7 | 0.482 | 6 | 0.85 MHz | 1.31 / 1.99 | 1.36 / 2.16 | 1.37 / 2.52 | 1.19 / 1.31 |
| 7 | 0.482 | 12 | 0.83 MHz | 1.28 / 2.01 | 1.33 / 2.18 | 1.35 / 2.56 | 1.16 / 1.38 |
| 8 | 0.542 | 6 | 0.95 MHz | 1.08 / 0.50 | 1.14 / 0.67 | 1.17 / 0.92 | 1.32 / 1.22 |
| 8 | 0.542 | 12 | 0.93 MHz | 1.06 / 0.52 | 1.12 / 0.70 | 1.15 / 0.98 | 1.29 / 1.18 |
| 9 | 0.602 | 6 | 1.05 MHz | 0.80 / 0.00 | 0.88 / 0.00 | 0.92 / 0.13 | 1.45 / 1.23 |
| 9 | 0.602 | 12 | 1.03 MHz | 0.79 / 0.00 | 0.87 / 0.00 | 0.91 / 0.18 | 1.42 / 1.22 |

slow (pgen_gain 0.938, r_D 0.873, code 10 emulated by code 5 and pgen_gain 0.860):

| code | k_s r_D | N | crossover | small-signal | with half period | model | main loop, model |
|---|---|---|---|---|---|---|---|
| 9 | 0.512 | 6 | 0.80 MHz | 1.08 / 1.31 | 1.12 / 1.49 | 1.12 / 1.61 | 1.13 / 1.33 |
| 9 | 0.512 | 12 | 0.78 MHz | 1.05 / 1.35 | 1.09 / 1.52 | 1.09 / 1.65 | 1.09 / 1.41 |
| 10 | 0.563 | 6 | 0.88 MHz | 0.90 / 0.23 | 0.96 / 0.38 | 0.96 / 0.63 | 1.26 / 1.21 |
| 10 | 0.563 | 12 | 0.85 MHz | 0.88 / 0.26 | 0.93 / 0.41 | 0.94 / 0.70 | 1.22 / 1.21 |
| 11 | 0.614 | 6 | 0.95 MHz | 0.69 / 0.00 | 0.76 / 0.00 | 0.79 / 0.00 | 1.35 / 1.23 |
| 11 | 0.614 | 12 | 0.93 MHz | 0.68 / 0.00 | 0.75 / 0.00 | 0.78 / 0.03 | 1.32 / 1.21 |

fast (pgen_gain 1.023, r_D 0.944, code 8 emulated by code 4 and pgen_gain 0.921):

| code | k_s r_D | N | crossover | small-signal | with half period | model | main loop, model |
|---|---|---|---|---|---|---|---|
| 7 | 0.483 | 6 | 1.00 MHz | 1.53 / 1.95 | 1.59 / 2.15 | 1.63 / 2.65 | 1.35 / 1.29 |
| 7 | 0.483 | 12 | 0.98 MHz | 1.51 / 1.97 | 1.57 / 2.16 | 1.61 / 2.67 | 1.33 / 1.33 |
| 8 | 0.544 | 6 | 1.11 MHz | 1.25 / 0.46 | 1.34 / 0.66 | 1.41 / 1.08 | 1.50 / 1.29 |
| 8 | 0.544 | 12 | 1.10 MHz | 1.24 / 0.47 | 1.33 / 0.68 | 1.39 / 1.10 | 1.48 / 1.27 |
| 9 | 0.604 | 6 | 1.23 MHz | 0.92 / 0.00 | 1.04 / 0.00 | 1.13 / 0.14 | 1.67 / 1.24 |
| 9 | 0.604 | 12 | 1.21 MHz | 0.91 / 0.00 | 1.03 / 0.00 | 1.12 / 0.16 | 1.65 / 1.24 |

The fourth bit does what it should for k_s r_D. Every corner lands within 3.5 % of the aim, where the 3-bit trim gave 0.60, 0.65 and 0.47. With the chosen codes both rows hold at tt and fast at N = 6 and 12. Slow misses the bandwidth row by 0.04 to 0.06 MHz in the model with its k_s r_D right, because its K_t/f_out of 0.92 to 0.95 %/ns puts the crossover at 0.85 to 0.88 MHz. At slow the code below the aim (0.512) would meet both rows, and at fast the code above it (0.604) would too. An aim of 0.53 would pick codes 8, 9 and 8 and meet both rows at all three corners with today's K_t, but only because of where each corner's r_D happens to fall. A corner whose r_D put it at 0.56 with slow's K_t would still fail.

The model transient gives 0.06 to 0.16 MHz more bandwidth and 0.4 to 0.6 dB more peaking than `closed_loop_whole` at the chosen codes. The half-period term accounts for most of the bandwidth difference and a third to two fifths of the peaking difference, so the bandwidth and peaking rows should keep being judged on the model transient, as P-2 asks.

## Spread of K_t

The trim aimed at k_s r_D leaves the crossover to K_t/f_out. The table gives the model figures at N = 12 for each corner's own code and k_s r_D, with K_t/f_out set to the same value at N = 6 and 12 in every row but the first (kt_mhz_per_ns_n6 and _n12 replaced by that value times the band's mid frequency). N = 6 agrees within 0.03 MHz and 0.07 dB in every run of this note.

| K_t/f_out | tt, 0.542 | slow, 0.563 | fast, 0.544 |
|---|---|---|---|
| parameter files (1.05 / 0.92 / 1.24 %/ns) | 1.15 / 0.98 | 0.94 / 0.70 | 1.39 / 1.10 |
| osc bench (1.04 / 0.89 / 1.21 %/ns) | 1.14 / 1.00 | 0.92 / 0.77 | 1.36 / 1.12 |
| 1.00 %/ns (tt's value −5 %) | 1.09 / 1.07 | 0.99 / 0.56 | 1.14 / 1.38 |
| 1.10 %/ns (tt's value +5 %) | 1.21 / 0.90 | 1.09 / 0.41 | 1.27 / 1.24 |

The present K_t spread alone pushes slow out of the bandwidth row once k_s r_D is right, and it pushes no corner over 2 dB. Holding K_t/f_out within ±5 % of tt's present value is not enough, because slow still gives 0.99 MHz at the low end. The bandwidth row wants K_t/f_out raised as well as held.

The 4-bit code steps by 9 to 11 % near codes 8 to 10, so a corner that aims at 0.56 can land anywhere from 0.53 to 0.59, depending on its r_D and pulse generator gain. The window that a landing must fall in was found with K_t/f_out held at 1.18 ± 5 % (7.1 MHz/ns at N = 12). Each cell is the model at N = 12 with k_s r_D set directly (3-bit code 4 and pgen_gain = k_s r_D/(r_D 5/8)) and each corner's own filter, shares and offsets.

| k_s r_D | tt at 1.12 | tt at 1.24 | slow at 1.12 | slow at 1.24 | fast at 1.12 | fast at 1.24 |
|---|---|---|---|---|---|---|
| 0.50 | 1.37 / 1.95 | 1.51 / 1.83 | 1.36 / 1.74 | 1.50 / 1.63 | 1.41 / 2.35 | 1.55 / 2.20 |
| 0.52 | 1.31 / 1.40 | 1.44 / 1.29 | 1.29 / 1.19 | 1.42 / 1.08 | 1.35 / 1.81 | 1.48 / 1.68 |
| 0.54 | 1.24 / 0.91 | 1.35 / 0.78 | 1.21 / 0.72 | 1.33 / 0.58 | 1.29 / 1.31 | 1.41 / 1.18 |
| 0.56 | 1.15 / 0.62 | 1.27 / 0.48 | 1.12 / 0.43 | 1.24 / 0.29 | 1.22 / 0.83 | 1.33 / 0.71 |
| 0.58 | 1.05 / 0.35 | 1.16 / 0.22 | 1.02 / 0.16 | 1.12 / 0.02 | 1.13 / 0.54 | 1.25 / 0.41 |
| 0.60 | 0.96 / 0.11 | 1.05 / 0.00 | 0.92 / 0.00 | 1.00 / 0.00 | 1.04 / 0.32 | 1.14 / 0.20 |

With K_t/f_out anywhere in 1.12 to 1.24 %/ns, both rows hold at every corner for k_s r_D from 0.52 to 0.58. The low edge is set by fast's peaking and the high edge by slow's bandwidth at 1.12. That window is only ±5.5 % wide, about one half step of the code on each side. An aim of 0.56 can land at 0.59 and then fails at slow (0.97 MHz at 1.12 %/ns, interpolated), while an aim of 0.55 lands within 0.52 to 0.58 and just holds, with 0.02 MHz and 0.2 dB to spare. So we would aim at 0.55, hold K_t/f_out at 1.18 ± 5 % (7.1 MHz/ns at N = 12, 3.5 MHz/ns at N = 6), which is +12 % at tt, +28 % at slow and −5 % at fast, and leave nothing for a drift of r_D after calibration. A fifth bit would halve the landing spread and leave room for that drift.

## What building it would take

The controller's gain trim counts reference cycles from a one-count divider step to the first sign change of `lead`. Every count of a divider step comes from L, which holds only the product K_t k_s r_D, so no count of the step response can tell k_s r_D from K_t. With K_t/f_out trimmed to ±5 %, a crossover aim would still leave k_s r_D spread by K_t (±5 %), the code (±5.5 %) and one count of the step (about ±4 %), which is more than twice the window.

The trim should therefore compare widths. After a one-count divider step the main PFD's first pulse is T_out wide, and the line moves its edge by k_s r_D T_out, which is the width of PFD2's first pulse after the step because the main ring has not moved yet. A comparator would check PFD2's pulse against the main PFD's pulse scaled by the aim (a copy of the pulse generator's ramp with a fixed 11:20 current ratio) and give the controller one bit, k_s r_D above the aim. The controller would then:

- repeat the step 16 times of each sign, so that a fixed offset of the comparator widens the range where the sum is half rather than shifting it,
- walk the 4-bit code to where the sum crosses half, reusing the present walk's states with that sum in place of the cycle count,
- break a tie toward the higher code, as P-3 asks.

The comparison must resolve about 3 % of T_out, which is 50 ps at N = 12 and 100 ps at N = 6. K_t then needs its own hold or trim to 1.18 ± 5 %, which the V-to-I does not give today.

The fourth bit changes these ports and fields:

| item | now | with a fourth bit |
|---|---|---|
| pulse generator code | `code2 code1 code0`, k_s = (code + 1)/8 | `code3` to `code0`, k_s = (code + 1)/16 |
| controller `code` output | 3 bits | 4 bits |
| `GAIN0` to `GAIN6` field `code` | bits 2:0, reset 4 | bits 3:0, reset 8 |
| `gain_failed` | code needed outside 0 to 7 | outside 0 to 15, or comparator never flips |
| model `pulse_gen` | `code [2:0]`, /8 | `code [3:0]`, /16 |

In the pulse generator the discharge unit halves to 1.25 µA. The +1 and the new bit 0 take one half unit each, and bits 1 to 3 take one, two and four of today's 2.5 µA units. Code 15 then discharges the ramp with 20 µA like code 7 today, and the recharge keeps its eight units of 2.5 µA, so the ramp swing on Cru and Crd (0.37 V at 8 ns and full code), the comparator trip and the offsets stay as they are. One code step is then 1.25 µA on Cru, about 2.9 mV/ns (estimate from the ramp's 0.37 V in 8 ns at 20 µA).

The runs of this note took 62 model sweeps of 26 runs each, about 17 s of CPU per sweep (1,046 s in all, model by hand).
