# spanlock controller registers

The controller has 32-bit registers on an APB-style port with word addresses (`paddr`). Every access completes in one cycle (`pready` is tied high). `pslverr` is asserted for an unmapped address, a write to a read-only register and a write to `CTRL` with a ratio outside 6 to 12. Unlisted bits read as 0.

## Map

| address | register | access |
|---|---|---|
| 0x00 | `CTRL` | read, write |
| 0x01 | `STATUS` | read, write 1 to clear `refused` |
| 0x02 | `LOCKCFG` | read, write |
| 0x03 | `ITRIM` | read, write |
| 0x04 | `CENTER` | read only |
| 0x08 to 0x0E | `BAND0` to `BAND6` | read, write |
| 0x10 to 0x16 | `GAIN0` to `GAIN6` | read, write |

Slot k of `BAND` and `GAIN` holds the codes of ratio N = 6 + k.

## Start-up

With the supply up, software writes `CTRL` with `enable` set and the ratio it wants. The sequencer starts the bias and waits 7,500 reference cycles (150 µs), because the bias shorts the ring's low-pass for up to 80 µs after it starts and the search wants the ring's bias within 0.1 % of settled. It then sets the coarse integrator trim by counting the free-running ring (ten trials of 1,040 cycles, about 209 µs), calibrates all seven ratios and runs at the requested one. `busy` stays set throughout. In the model at 50 MHz, with the bias start-up measured at each corner, `busy` clears 2.47 ms (tt), 2.29 ms (slow) and 2.84 ms (fast) after the write (model bench, clean-clone CI run of `3bb0d2b`). A failed step leaves its flag in `STATUS` and the loop stopped.

## CTRL

| bits | field | reset | meaning |
|---|---|---|---|
| 0 | `enable` | 0 | start-up and calibration when set, everything off when clear |
| 1 | `standby` | 0 | standby while set, wake when cleared |
| 2 | `calibrate` | 0 | write 1 to calibrate every ratio again, reads 0 |
| 7:4 | `ratio` | 12 | running ratio N, a change hops the loop |

A write with a ratio outside 6 to 12 keeps the old ratio and sets `refused`. Its other fields are taken.

## STATUS

| bits | field | reset | meaning |
|---|---|---|---|
| 0 | `locked` | 0 | loop in lock |
| 1 | `busy` | 0 | start-up, calibration, hop or restart in progress |
| 2 | `band_failed` | 0 | no band within 8 % of N · f_ref, even with the centering code searched in the nearest band, or the loop did not converge |
| 3 | `gain_failed` | 0 | gain-trim counts that rise with the code or stay flat over the walk, or no sign change of `lead` within 255 cycles of a gain-trim step |
| 4 | `itrim_failed` | 0 | the coarse trim cannot bring the integrating ring to the reference |
| 5 | `center_end` | 0 | centering code at 0 or 2047 |
| 6 | `refused` | 0 | a ratio outside 6 to 12 was written |
| 7 | `gain_end` | 0 | the gain target of a ratio lay beyond code 0 or 7, and the trim took the end code |

The failed flags and `gain_end` are cleared when a calibration starts. While a failed flag is set, `locked` stays low. `gain_end` does not stop the loop or hold off `locked`.

## LOCKCFG

| bits | field | reset | meaning |
|---|---|---|---|
| 3:0 | `lock_windows` | 4 | good 64-cycle windows in a row to declare lock |
| 7:4 | `lose_windows` | 2 | failing windows in a row to drop lock |

## ITRIM

| bits | field | reset | meaning |
|---|---|---|---|
| 7:0 | `coarse` | 128 | coarse trim of the integrating ring |
| 13:8 | `fine` | 32 | fine trim, integer part |
| 31:14 | `fraction` | 0 | fine trim fraction, in 2^-18 fine steps |

A read returns the tracker's present state. A write loads the tracker.

## CENTER

| bits | field | reset | meaning |
|---|---|---|---|
| 10:0 | `code` | 1024 | present centering code, integer part |
| 23:12 | `fraction` | 0 | centering fraction, in 2^-12 LSB |

## BAND0 to BAND6

| bits | field | reset | meaning |
|---|---|---|---|
| 3:0 | `band` | 8 | band code of the ratio |
| 14:4 | `center` | 1024 | centering code of the ratio |

Band search and calibration write both fields. The band search runs at the slot's stored centering code. When even the nearest band misses N · f_ref by more than 8 % there, the centering code is searched in that band too, so an end band at an extreme corner can reach its ratio through the centering DAC. A hop writes the running ratio's present centering code back to its slot and writes the target's starting code, which is its stored code plus the running ratio's drift since its own code was stored.

## GAIN0 to GAIN6

| bits | field | reset | meaning |
|---|---|---|---|
| 2:0 | `code` | 4 | gain code of the pulse generator (k_s about 3.5 to 9) for the ratio |

Calibration writes the code that the gain trim finds. The trim toggles the divider's switched delay (about 0.25 ns) 8 times with the centering code held, and walks the code until the mean number of reference cycles to the first sign change of `lead` matches the controller's target for a 1.4 MHz crossover (parameters `GAIN_SUM_N6` and `GAIN_SUM_N12`, the sum of the 8 counts, interpolated for the ratios between). The walk always starts at code 4, and the integrator trim runs in its fast gear for 1024 cycles before each code is counted (`GAIN_RETUNE`), because a new code moves the static error.

When the target lies beyond code 7 or code 0, the walk stops at that end code and sets `gain_end`. The end code is taken only if the counts make sense: the sum must not move against the walk by more than `GAIN_FLAT` (8) between two codes, and the end code's sum must lie at least `GAIN_FLAT` beyond that of code 4. Otherwise `gain_failed` is set. For example, at the slow corner a target of 90 with sums of 106, 96, 88 and 81 at codes 4 to 7 stops at code 6, and a target of 80 would stop at code 7 with `gain_end` set.
