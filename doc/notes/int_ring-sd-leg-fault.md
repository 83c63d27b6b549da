# int_ring: a long sd leg slows the standby relock

The circuit fault that the model bench must catch is one slip in the integrating ring. The sd steering leg (Nsd) is drawn at the 2 µm length of the fine-trim devices around it instead of 1 µm (`tests/faults/int_ring_sd_leg_length.patch`). The line's testbench inside the model bench then reads an sd share 27 to 31 % below its value without the slip, and the su share moves by 4 % at most. Before the slip the two shares were within 13 % of each other at every corner (`int_ring-su-leg-strong.md`).

| corner | r_I su | r_I sd | relock | worst hop |
|---|---|---|---|---|
| tt | 0.0277 | 0.0204 | 4.06 µs | 2.28 µs |
| slow | 0.0240 | 0.0169 | 4.12 µs | 2.76 µs |
| fast | 0.0330 | 0.0219 | 3.40 µs | 2.78 µs |

These are model bench runs by hand on a patched copy, with the jitter estimate off. Without the slip the same bench gives a relock of 1.66, 1.86 and 1.70 µs, so standby_relock (3 µs) fails at every corner while the hops stay inside their 5 µs. At tt and slow it is the wake with the main ring restarted 2 % fast that overruns. That wake is pulled in by sd pulses, which retard the integrating ring. At fast both wakes take 3.40 µs.

We kept the slip moderate on purpose. In controller runs around the model with one share halved in the parameter file, tt and fast fail the relock as well, but at slow the gain trim sets `gain_failed` and calibration stops. The model bench then prints no `relock_us` and no `hop_us` at all, so the row would fail only for a missing figure. With one share scaled by 0.6 or 0.7 the controller calibrates at tt and slow and the relock takes 3.7 to 4.6 µs.

## With the revised controller

The revised controller, whose wake boost holds off while PFD2 is wide and whose restarts stop the main ring, absorbed the slip at first: with the same shares the relock took 2.30, 2.90 and 2.14 µs in the clean-clone CI run of `b924126` (model), and the slip stood as a listed miss.

Since the timed bias start-up, the clean-clone CI run of `6b65f57` catches it at fast. There the gain trim sets `gain_failed` at N = 8 (`STATUS` 8) and calibration stops with no codes kept. At tt and slow the controller calibrates and relocks in 1.58 and 2.58 µs. We did not trace which count of the walk turned at fast. A failed calibration keeps no codes, so there is nothing to wake to, and the model bench now prints `relock_us` and `hop_us` as `inf` and says in its log that calibration failed. signoff takes an infinite figure as no value, so in the clean-clone CI run of `3bb0d2b` the row failed at fast for that reason, as it did when the bench printed nothing.
