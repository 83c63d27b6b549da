# pfd: reset width cannot fit 150 to 250 ps with gate delays and an rppd RC

The reset width is 122 to 138 ps at fast, 166 to 182 ps at tt and 226 to 252 ps at slow (pfd bench by hand, dt of +1, -1 and 0 ns, schematic). The window of 150 to 250 ps allows a ratio of 1.67 between the widest and the narrowest pulse, but gate delays move by about 1.85 between the slow and the fast corner, and an rppd and cmim RC moves by 1.54 (0.80 at bcs and -40 C, 1.24 at wcs and 125 C), in the same direction as the transistors. Any mix of the two needs the gate part of the loop under about 35 ps at fast, while the loop we have (NOR, arm node, flop node, output inverter into the pulse generator) takes about 120 ps.

We tried five ways around it in a copy of the detector, with five instances in one deck loaded as in the pfd bench (by hand at fast and slow, schematic). The bench's detector is unchanged.

| change | fast (ps) | slow (ps) | why it was dropped |
|---|---|---|---|
| reset devices of both flops doubled (arm pull-down, flop node pull-up) | 120 to 135 | 213 to 239 | self-loading, only about 5 % faster at both corners |
| nmos sink on the present `clear` node | 176 to 190 | 281 to 305 | adds about 54 ps at both corners, so it only shifts the window |
| outputs gated by `clear` (NOR output stage), so the flop reset leaves the loop | 151 to 165 | 190 to 232 | the slow `clear` ramp starves the output pmos, and a narrow DN pulse peaks at 0.84 V at slow |
| `clear` squared by two inverters before the output stage, no RC | 104 to 118 | 196 to 221 | the gate part alone leaves no room for an RC at slow, and it costs 9 devices |
| reset taken from the outputs (NAND), with a pmos fighting the RC node so that the RC is slower with stronger transistors | 549 to 560 | 673 to 693 | the fight compensates well (ratio 1.26), but the gate part with the output rise in the loop is 137 to 147 ps at fast and 246 to 267 ps at slow before any RC |

A delay that tracks neither the gate corner nor the rppd corner is needed. The cleanest one is a current-starved stage in the reset loop fed by the temperature-compensated bias, which needs a bias input on the pfd and an output on the bias block. Until then the detector keeps its 44 devices and its slow corner just under 250 ps, and the fast corner stays below 150 ps.
