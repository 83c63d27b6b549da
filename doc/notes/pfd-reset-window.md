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

A delay that tracks neither the gate corner nor the rppd corner is needed, and the detector now has one. The bias block gives a 10 µA line (`ib_pfd`, a pmos diode in the bias so that both detectors can share it), and each detector copies it into an nmos diode and pulls a node (`delay`) down with 13 times that current once both flops are set. An inverter on `delay` gives `clear`, which gates the outputs low (NOR with the flop node), and `clear_arm`, two gates later, empties the arm nodes. The flops' own reset is thus out of the timed path. The ramp of `delay` is C V / I with a gate capacitance, so its spread is the bias current's, about 1.3 between slow and fast, against 1.85 for gates.

Three things went wrong on the way (pfd bench by hand at slow and fast, schematic):

| version | fast (ps) | slow (ps) | problem |
|---|---|---|---|
| current source above the series NOR that makes `both` | | 339 to 432 at tt | the switch node between the two pmos shares its charge with `both` only when UP sets first, so the two signs differed by 90 ps |
| current source next to `both`, below the switches | | 872 at tt | its source starts low after every reset, so it is weakly on until the switches have pulled it up |
| starved pull-down, one inverter to `clear`, `clear` on arms and outputs | 196 to 208 | 318 to 340 | the gate part (the inverter on a slow ramp into 30 fF and the output fall) was 89 ps at fast and 204 ps at slow |

Moving the arm reset to `clear_arm`, doubling the inverter on `delay` and the output pull-downs, and halving the output pull-ups brought the gate part down, since a slower output rise takes some gate delay out of the width. With 13 copies of the line current the width is 162 to 171 ps at fast and 221 to 237 ps at slow.

## Crossings still miss

The same bench at the crossings (pfd bench by hand with `ncycles=2`, schematic) shows that the starved ramp is not flat in temperature. The main detector's width is the narrower pulse at dt of +1 and -1 ns and both pulses at 0. PFD2 drives the ripple filters and is listed for reference.

| run | main detector (ps) | PFD2 (ps) | UP minus DN at +50 / -50 ps |
|---|---|---|---|
| tt | 192 to 205 | 218 to 230 | +51 / -55 |
| slow | 221 to 237 | 257 to 271 | +51 / -56 |
| fast | 162 to 171 | 181 to 186 | +50 / -55 |
| slow and cold | 326 to 337 | 355 to 367 | +49 / -54 |
| fast and hot at 1.14 V | 141 to 155 | 165 to 173 | +52 / -57 |
| slow transistors, fast passives | 196 to 211 | 232 to 246 | +51 / -57 |
| fast transistors, slow passives | 185 to 194 | 203 to 208 | +50 / -54 |

At slow and cold the ramp of `delay` from 90 % to half supply takes 104 ps against 49 ps at slow, and the inverter on `delay` takes 140 ps against 96 ps, so cold adds about 100 ps that the corners did not show. The bias line sits at 0.49 V there (0.59 V at tt) and `vbn` at 0.45 V (0.39 V at tt). A switch of 6 µm in place of 2 µm made slow and cold worse (440 to 453 ps), so the switch does not limit the current. The bias line is not the cause either. A separate operating-point deck with the bias block, the copy and the 13x pull-down gives 9.7 µA on the line and 113 µA in the pull-down at 0.3 V at slow and cold, against 9.7 and 116 µA at slow and 10.4 and 126 µA at tt (by hand, schematic). What is left is the switch's gate, `both`, which comes from the series pmos pair of 1 µm. With 3 µm in that pair, slow and cold fell to 267 to 279 ps (run at -39.9 C, because the operating point at -40 C did not converge with that pair) and fast and hot at 1.14 V to 100 to 113 ps, so the spread between the two crossings only went from 196 to 179 ps against a window of 100 ps, and the pair was put back. The start of the ramp waits for `both` to lift the switch's gate well above its threshold, which is slow at low supply and cold and is a gate delay of its own. A pull-down whose start does not wait on a threshold, for example a switch driven to the rail before the current source is enabled, is the next thing to try. No dead zone shows anywhere, and the offset of 2 to 3 ps towards DN is as before.
