# Integrator trim preset fitted with the steering legs quiet

The trim fit sets the integrating ring to 50 MHz with `su` and `sd` held low. In lock, the main detector gives UP and DN pulses of its reset width (190 ps at tt in the lock bench) every reference cycle, and the pulse generator turns each of them into a steering pulse of about 1.8 ns on both legs, most of it the generator's common offset. The two legs do not cancel, so with the quiet preset the locked ring ran 579 ppm fast at tt and 689 ppm fast at fast. The loop holds such an offset as a static phase error of δ T_ref/(r_I k_s), which is several hundred picoseconds, and the trim tracker in its slow gear has a time constant of about 65 µs, far longer than the lock run.

The loop bench now corrects the preset in the lock state after the quiet fit. A second ring bench (`benches/int_ring_lock.sp`) holds the ring and the line on the same legs, driven by the transistor detector and pulse generator from a reference and a feedback clock in phase, at the loop's width code. It measures the ring over 30 cycles at 400 steps a cycle, with the fine code dithered as in the check run of the fit. The fine code and fraction are moved by the measured error with the fine step of the quiet fit, and the bench is run again. When the error is still outside 25 ppm, a third run takes the fine step from the first two lock runs. The loop bench prints the shift against the quiet check (`preset_lock_shift_ppm`) and the error that remains (`preset_lock_error_ppm`), and it fails when the error is outside 25 ppm.

| corner | code | quiet preset | quiet error | lock shift | lock preset | lock error | lock runs |
|---|---|---|---|---|---|---|---|
| tt | 6 | 83 / 11 + 0.468 | +1.0 ppm | +578 ppm | 83 / 5 + 0.616 | +12.4 ppm | 2 |
| fast | 4 | 48 / 29 + 0.363 | -0.4 ppm | +689 ppm | 48 / 22 + 0.578 | +0.3 ppm | 3 |

Both rows come from the loop bench by hand (schematic). At fast the fine step in the lock state is about 101 ppm against 120 ppm with the legs quiet, so the first correction fell 105 ppm short and the third run was needed.

Where the steering pulses fall in the ring's cycle matters. With UP arriving 0.27, 0.51 and 0.77 of a cycle after the ring's rising edge, the ring ran at +344, -46 and +274 ppm (fine 5 without dither, code 6, tt, lock bench by hand). Near 0.51 it moves by about 120 ppm for 0.02 of a cycle toward the earlier side and by 26 ppm toward the later side. The bench starts the ring on a reference rising edge, which puts UP at 0.512 of the cycle at tt and 0.519 at fast. In the lock runs UP arrives at 0.509 at tt and 0.492 at fast, about D/T - 0.487 in both, because the delayed edge meets the reference falling edge.

With the corrected presets both lock runs locked (loop bench by hand, schematic, 4.1 µs).

| figure | tt | fast |
|---|---|---|
| worst distance from the mean in the last 1 µs | 20.7 ps | 5.9 ps |
| mean phase error | +124 ps | -174 ps |
| UP and DN width in the last 1 µs | 306 and 170 ps | 137 and 312 ps |
| settled by | 1.56 µs | 1.78 µs |
| reference spur | -67.8 dBc | -51.0 dBc |
| power | 3.67 mW | 4.59 mW |
| CPU of the lock run | 2,833 s | 2,998 s |

The preset leaves 12 ppm at tt, which accounts for about 10 ps, so most of the mean error comes from a difference between the lock bench and the loop. The lock bench with UP 124 ps longer than DN runs 156 ppm faster, so the tt loop behaves as if its ring were about 150 ppm slower than the bench, and the fast loop as if its ring were faster by a similar amount. Going by the tt curve, the earlier place of the pulses at fast gives that sign and most of that size. At tt the place is within 0.003 of a cycle, and neither the spare bias sinks (0.6 or 0.3 V, 12 ppm) nor the loop's looser `vntol` and `abstol` (12 ppm) explain it. The next step is to place the ring start in the lock bench from the line's D/T and to compare the pulse generator's outputs in the two decks.

The gain code is now chosen for a 1.0 MHz crossover instead of 1.1 MHz. This is the crossover after gain trim in the architecture (Loop budgets) and the one the controller's gain target counts, so the bench and the controller start the loop from the same code. This gives code 6 at tt and code 4 at fast.
