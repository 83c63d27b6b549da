# Main ring: four cycles 15 ns after the start read 0.4 % fast

The revised lock run at tt (loop bench by hand, 50 ps step, schematic) settled its 0.5 ns phase step in about 0.35 µs and then drifted: the phase error kept a slow tail, PFD2 sat 2.3 to 3.9 ns from zero, and the integrating ring's edge moved by about 2.5 ns over the run. The main ring in the loop ran slower than its preset promised, so the integral path had to build a PFD2 offset of about 3 ns through its slow zero.

The centering preset came from the osc deck, which counts four cycles from 15 ns after en. The same deck at band 4, centering code 1130 and a 50 ps step (by hand, tt, schematic) gives:

| count | frequency |
|---|---|
| 4 cycles from 17 ns (the preset search) | 599.93 MHz |
| 4 cycles from 62 ns | 596.73 MHz |
| 4 cycles from 122 ns | 596.64 MHz |
| groups of 10 cycles from 20 to 290 ns (written wave) | 596.6 to 598.4 MHz, mean 597.4 MHz |
| whole loop deck, both detectors held, 90 to 240 ns after en | 597.72 MHz |

So the ring still runs about 0.4 % fast 15 ns after its start, and once settled it ripples by about 0.1 % with a period near 30 ns (the control chain's ripple that `doc/notes/ci-jitter-cpu.md` also found). Four cycles land on any phase of that ripple. The earlier note on the start (`main_ring-start-settling.md`) judged the settling on a shorter run.

The loop bench now takes the band from the block parameters and runs the centering search as before, then one settled run (20 cycles from 40 ns) at the code found, moves the code by the DAC's slope and checks it with a second settled run. K_t is measured with settled runs at that code, and the block parameters' K_t runs count the same way. The model beside the run takes the settled ring's offset from its own band and centering figures (`main_step_offset_ppm`). The band figures of the block parameters keep their short count, which is still within 0.5 % and only picks the band.
