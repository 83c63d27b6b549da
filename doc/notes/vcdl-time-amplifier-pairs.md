# vcdl: detector pairs for the time-amplifying pulse generator

The vcdl testbench placed its detector pairs for the earlier generator, whose outputs started when the input ended and lasted (code+1)/8 of it plus 1.9 ns. The time amplifier starts each output with its input's leading edge and makes it k_s times the input plus 0.34 to 0.60 ns, so at code 7 the old 1 ns and 5 ns errors gave outputs far past the window, and the bench found the lagging pulse of the first up pair before its measuring window and stopped with `measure_failed = 1`.

The bench now drives the generator at code 0 (k_s of 3.87 at tt). The pairs carry a reset-width pulse of 0.2 ns and errors of 0.26 ns and 1.2 ns, which give about 1 ns and 4.7 ns of net steering. A 5 ns net would put the long pair's leading output within 0.2 ns of the window's end (6.3 ns at tt). Each pair is placed from its leading edge and centred on its edge's transit, and `in_lock=1` still starts it half a period after the edge entered. Both nets are taken from the measured widths, so the window and the generator's own slope do not enter the shares.

The first short outputs after power-up came out up to 0.4 ns short (0.73 ns for a 0.2 ns input where 1.1 ns is due), and the sd channel was still 0.24 ns short on the third pair. The shares at 1 ns then read 1.18 and 0.057 for su. The bench now sends a 1 ns pair at 20 ns and a reset-width pair at 40 ns, before the first measured edge, and the lagging outputs are within 0.1 ns of the generator's line.

| figure (tt) | first run | with the settling pairs |
|---|---|---|
| D/T | 0.987 | 0.987 |
| r_D up, dn, 1 to 5 ns | 0.96, 0.94 | 0.97, 0.95 |
| r_D up, dn at 1 ns | 1.18, 1.06 | 1.12, 1.04 |
| r_D up, dn at 5 ns | 0.99, 0.96 | 1.00, 0.96 |
| r_I up, dn, 1 to 5 ns | 0.042, 0.039 | 0.042, 0.038 |
| r_I up, dn at 1 ns | 0.057, 0.034 | 0.054, 0.043 |
| r_I/r_D | 0.043 | 0.042 |
| net steering (ns) | 0.77, 4.77 | 0.93, 4.71 |

Both are vcdl deck runs by hand at tt on trim 83, fine 11 (schematic), 127 s of CPU each. The shares agree with those of the earlier generator (`vcdl-share-split.md`) within 0.08 for r_D and 0.004 for r_I. The slow and fast corners and the in-lock placement were not run on this generator.

The lock-state ring bench (`int_ring_lock.sp`) needed no new pulse timing, because its detector makes the pulses, but the steering now starts with UP instead of after it. With the ring started on a reference rising edge the steering began at 0.531 of the ring's cycle, and the ring ran at 49.9985 MHz. The ring now starts 0.4 ns later, which puts the steering at 0.516, near the 0.51 that D/T gives in lock, and the ring ran at 50.0073 MHz. Both are lock bench runs by hand at tt on trim 83, fine 11 without dither, code 0 (schematic), about 290 s of CPU each. UP was 197 ps wide, and su and sd came out 0.96 and 0.97 ns. The trim fit in the lock state (`trim_fit.py --lock-code`) was not run.
