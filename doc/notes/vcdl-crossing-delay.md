# vcdl: line delay short at fast and hot with the low supply

At ff, 1.14 V and 125 C with bcs passives the line delay is 0.883 of the ring period, with ring and line on trim 35 and the ring at 49.75 MHz (vcdl deck by hand, schematic). The architecture asks for one period ±10 %. The fast corner already reads 0.89, and the other three crossings give 0.90 to 1.00. Both steering signs agree there (r_D 0.94 and 0.92), so only the delay is off.

The line is ten copies of the ring stage on the same bias, and its delay falls against the ring period as the transistors get faster, as it does at the fast corner. We have not split that between the stage loads and the share of each stage's delay that the inverters set rather than the starved current. DR-2 moved PFD2 to the reference's falling edge so that a line error up to ±15 % leaves the proportional path whole, so the loop is not at risk at 0.88. We did not mend it. A stage cmim about 5 % larger (12.9 to 13.2 um square, hand runs on a copy of the netlist) lifts D/T to 0.916 at ff and 125 C and to 1.041 at slow and cold. At ff and 125 C it also moved the su share from 0.94 to 1.02 against sd at 0.93, probably because the bench's pulses then land at another point of the longer transit, so the larger cap alone is not a clean mend. It would need the pulse placement sweep of `vcdl-su-share-corners.md` repeated, and a check on the loop's presets.

Two things showed up on the way. The shares at slow-type crossings depend on where the pulses land in an edge's transit. With `expect` 0.7 % off the ring period, so that the later pulses drift by up to 2 ns, the ss and bcs crossing read su 0.72 against sd 0.88, while the matched run gives 0.90 and 0.88 (see also `vcdl-bench-expect.md`). Every figure in the crossings table comes from a run with `expect` within 0.1 % of the measured period. The integrating ring's own share is also low at slow and cold, where r_I/r_D is 0.019 (su 0.021, sd 0.013) against about 0.028 at tt. That puts the loop zero near f_c/7 instead of f_c/5 and slows the root that relock waits for, so the ring's steering legs at ss and -40 C need a look of their own.

The stage cmim is now 13.5 µm square. The same crossing then reads D/T of 0.950, and the other crossings and corners 0.96 to 1.08 (`vcdl-share-split.md`).
