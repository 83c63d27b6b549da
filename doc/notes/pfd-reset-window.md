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

A delay that tracks neither the gate corner nor the rppd corner is needed, and the detector now has one. The bias block gives a 10 µA line (`ib_pfd`, a pmos diode in the bias so that both detectors can share it), and each detector copies it into an nmos diode and pulls a node (`delay`) down with 8 times that current once both flops are set. An inverter on `delay` gives `clear`, which gates the outputs low (NOR with the flop node), and `clear_arm`, two gates later, empties the arm nodes. The flops' own reset is thus out of the timed path. The ramp of `delay` is C V / I with a gate capacitance, so its spread is the bias current's, about 1.3 between slow and fast, against 1.85 for gates.

Three things went wrong on the way (pfd bench by hand at slow and fast, schematic):

| version | fast (ps) | slow (ps) | problem |
|---|---|---|---|
| current source above the series NOR that makes `both` | | 339 to 432 at tt | the switch node between the two pmos shares its charge with `both` only when UP sets first, so the two signs differed by 90 ps |
| current source next to `both`, below the switches | | 872 at tt | its source starts low after every reset, so it is weakly on until the switches have pulled it up |
| starved pull-down, one inverter to `clear`, `clear` on arms and outputs | 196 to 208 | 318 to 340 | the gate part (the inverter on a slow ramp into 30 fF and the output fall) was 89 ps at fast and 204 ps at slow |

Moving the arm reset to `clear_arm`, doubling the inverter on `delay` and the output pull-downs, and halving the output pull-ups brought the gate part down, since a slower output rise takes some gate delay out of the width.

## Slow and cold

The first crossing runs gave 326 to 337 ps at slow and cold and 141 to 155 ps at fast and hot at 1.14 V. The decoupling device on `vbn` had been drawn with its drain on `vbn`, so it was a second, long diode beside the real one. An operating-point deck of the bias block, the copy and the pull-down (by hand, schematic) showed that it took a share of the line that depends on the corner: the pull-down carried 53 µA at tt and only 32 µA at slow and cold, against 126 and 113 µA without it. With the device turned into a capacitor (drain and source on vss) and 8 copies in place of 13, the spread between those two crossings fell from 196 to 103 ps. Before that was found, a 6 µm switch (440 to 453 ps at slow and cold) and a 3 µm pmos pair for `both` (267 to 279 ps at slow and cold, 100 to 113 ps at fast and hot) were tried and put back.

| run | main detector (ps) | PFD2 (ps) | UP minus DN at +50 / -50 ps |
|---|---|---|---|
| tt | 187 to 199 | 214 to 224 | +51 / -55 |
| slow | 217 to 233 | 254 to 266 | +52 / -56 |
| fast | 162 to 173 | 182 to 187 | +50 / -55 |
| slow and cold | 247 to 258 | 282 to 292 | +51 / -54 |
| fast and hot at 1.14 V | 155 to 170 | 176 to 187 | +51 / -57 |
| slow transistors, fast passives | 194 to 211 | 231 to 244 | +52 / -56 |
| fast transistors, slow passives | 187 to 197 | 205 to 210 | +50 / -54 |

These are pfd bench runs by hand, schematic, with `ncycles=2` except at tt. The main detector's width is the narrower pulse at dt of +1 and -1 ns and both pulses at 0, and PFD2 drives the ripple filters. Slow and cold still ends 8 ps over 250 ps on its widest case, and the 103 ps spread leaves no room in a 100 ps window, so a change of the copy count only moves the miss to fast and hot (9 copies would put it near 140 ps). PFD2's heavier load adds 20 to 35 ps, which puts it over 250 ps at slow and at slow and cold. No dead zone shows anywhere, and the offset of 2 to 3 ps towards DN is as before.
