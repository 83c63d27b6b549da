# loop: revised core misses lock at tt and wants too much gain at slow

We rebuilt the blocks that the review of the first loop found at fault (R3-1 to R3-6, R3-8, R3-11) and closed the transistor loop with all of them at once. None of them is in the signed-off netlist yet, because that loop missed the lock rows that the first cut meets.

| block | change | block figures (by hand, schematic) |
|---|---|---|
| bias | PTAT and CTAT cores summed, a flat mix for the rings and a falling mix for the V-to-I, ring and line outputs low-passed at 0.8 to 2.5 kHz | both rings within ±3 % at fixed codes from -40 to 125 °C at every corner |
| int_ring, vcdl | steering legs measured through the transistor pulse generator, per-stage steering in the line | r_D 0.95/1.01 at tt, 0.84/1.00 at slow; r_I/r_D 0.025 to 0.033; D/T 0.98 to 1.01 |
| pulse_gen | ramps rest where their comparator stopped them, current sources always on, 16 µm drivers | offsets equal within 1.3 ps, memory within 2.7 %, common offset 1.7 ns, fails short inputs at slow |
| v2i, ripple_filter | 11-bit centering DAC, fine span ±7 %, one-pole filter at 9 to 13 MHz | tuning 0.18 to 0.99 GHz at tt, DAC span at least ±16 %, K_t/f_out 0.79 to 1.11 %/ns |

The first lock run of the revised core at tt ran its integrating ring 7 % slow, which was the KLU solver (`loop-klu-ring.md`). With the default solver the loop bench by hand gave:

| corner | locked | swing in the last 1 µs | static error | settled by | spur | wanted gain code | CPU |
|---|---|---|---|---|---|---|---|
| tt | no | 108 ps | 255 ps | 3.00 µs | -52.7 dBc | 6 | 3,057 s |
| slow | no | 110 ps | 632 ps | 3.02 µs | -43.0 dBc | 11 | 2,709 s |

At tt the phase error is still creeping towards its static value at the end of the run, from -1,250 ps after the start kick to -260 ps, with the integrator trim tracker moving it. The first cut locked by 1.7 µs because its static error was held by the pulse generator's offset rather than removed. At slow the oscillator gain is 3.6 MHz/ns against 5.1 at tt, and the line's share is 0.74, so the loop wants a gain code of 11 and the bench stops. The fixes are a V-to-I span that does not fall at slow (its span goes as 1/(R ib)), a smaller common offset in the pulse generator, and a run long enough for the tail, whose CPU the bench cannot afford yet (`loop-cpu.md`).

## How it was mended

Three changes made the revised core lock at every corner. The loop bench now corrects the integrator trim preset with the ring and line driven by the transistor detector and pulse generator as in lock, because the generator's common offset shifted the locked ring by 580 ppm at tt (`loop-lock-preset.md`). The V-to-I's pair was in triode with both inputs near 12 mV, which cost slow a quarter of its gain; wide loads now hold the pair saturated and an rhigh degeneration makes up for the slow corner's resistance (`v2i-pair-headroom.md`). The line's inverters were shortened and resized so that su and sd steer within 5 % of each other at every corner (`vcdl-su-share-corners.md`). The bench also aims the gain code at the architecture's 1.0 MHz crossover. By hand, with the default solver and 4.1 µs runs:

| corner | locked | worst distance from the mean, last 1 µs | static error | settled by | spur | gain code | CPU |
|---|---|---|---|---|---|---|---|
| tt | yes | 77 ps | 338 ps | 2.58 µs | -53.2 dBc | 4 | 2,786 s |
| slow | yes | 26 ps | 110 ps | 2.52 µs | -52.8 dBc | 5 | 2,534 s |
| fast | yes | 22 ps | 682 ps | 1.94 µs | -45.2 dBc | 3 | 3,066 s |

At tt the phase error still drifts by about 120 ps/µs at the end of the run, which is most of its 77 ps.
