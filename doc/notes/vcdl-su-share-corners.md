# su share low at slow and high at fast

Driven as in lock, the line read r_D of 0.62 for su against 0.87 for sd at slow, and 1.00 against 0.92 at fast (vcdl testbench by hand, ring and line on the trim that brackets 50 MHz at each corner). The stage waveforms point to the inverter devices in both cases. At slow the 6 µm by 0.26 µm devices could not pass the added su current until their input had ramped well past mid-rail, so a stage took its extra current late in each transition. At fast a stage in transit sped up by 2.1 times under su instead of 1.9, which fits the added current also overcoming the crossing current of the opposing device, since that current does not grow with su. The slow share also moved from 0.74 to 0.93 when the pulses were shifted by ±0.75 ns against the edge (pgen_offset 3.4 and 0.4 ns), because the loss depends on where a pulse starts and ends within a transition. At fast the same shift moved it by 3 %.

The inverter devices are now 0.13 µm long, the NMOS 12 µm and the PMOS pair 5 µm each, which keeps the gate load on the previous stage close to before. A 12 µm PMOS pair pushed su to 1.13 at fast. sd now stops 0.95 of each starver and su adds a pair of 0.92, which evens the two signs over the corners. The line reads 0.85 and 0.89 at slow, 0.97 and 0.95 at tt and 0.97 and 0.92 at fast, with D/T of 0.93, 0.91 and 0.89. The placement sweep has not been repeated on the new line.

With 1 and 5 ns of net steering the su share at slow is low again, 0.85 against 1.00 for sd at 5 ns, and 20 % wider inverters did not lift it (`vcdl-share-split.md`).
