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
