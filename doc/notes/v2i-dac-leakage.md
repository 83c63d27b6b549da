# v2i: DAC units leak and starve at ff and 125 C

Holding the `dac` node up at ff and 125 C (`v2i-floor-hot.md`) was not enough by itself. With the cascode gate taken from a resistor drop the node sat near 0.2 V at every corner, but the main ring's current then rose by 22 % from -40 to 125 C at fast, against a fall of 8 % before (v2i headroom deck by hand, schematic). Two things went wrong at that corner.

First, the drain switches of the off bits leaked. The units run near 14 nA with their gate only 10 to 40 mV above ground at ff and 125 C, so a switch with its gate at 0 V and 0.2 V across it passes a good fraction of a unit's current. At code 1024 the off bits leaked 3.6 µA, about a quarter of the upper span, and a longer narrower switch (0.15 by 1 µm) did not help. Each unit is now steered: the off unit flows to vdd through a second switch driven by a bit inverter, so the off switch sees its source at the `dac` node and its gate 0.16 V below it. The DAC then gives 1.33 times the mid-code current at code 2047 and 0.65 times at code 0 at every corner and crossing.

Second, the reference was a plain diode. Its drain sat at its own gate voltage, 10 mV at ff and 125 C, while the units sat on the cascode near 0.16 V, so the units carried up to 80 % more than their share. The reference drain is now cascoded like the units (Mcr on the same `vcas`), and a small follower with a 40k level shift drives the unit gates. The follower cannot cover the whole range. At ss and -40 C `xr` reaches 0.99 V and the reference source Mpr is 15 mV short of saturation, and at ff and 125 C `xr` is only 0.15 V, Mcr is in triode and the reference drain sits at 0.11 V against 0.14 V at the units. The DAC's full scale is then about 9 % high at ff and 125 C and 3 % low at ss and -40 C. That moves the centering span, not its linearity.

| run | DAC cascode Mcas margin, code 2047 / 0 (mV) | units at code 2047 (mV) | floor at code 2047 (mV) | `dac` at code 2047 / 0 (mV) |
|---|---|---|---|---|
| tt | 248 / 313 | 51 | 22 | 159 / 199 |
| slow | 158 / 223 | 13 | -21 | 154 / 202 |
| fast | 361 / 425 | 74 | 47 | 161 / 194 |
| ss 1.14 V -40 C | 145 / 206 | 92 | 66 | 177 / 209 |
| ff 1.14 V 125 C | 268 / 332 | -6 | -41 | 136 / 185 |
| ss, bcs passives | 111 / 187 | 15 | -26 | 156 / 207 |
| ff, wcs passives | 394 / 450 | 73 | 50 | 159 / 190 |

Margins are vds less the model's vdsat, from the v2i headroom deck by hand on the schematic. The units are in weak inversion, where 136 mV is still four times kT/q at 125 C. The floor units are in moderate inversion and fall up to 41 mV into triode when hot, which costs a few percent of floor current and is part of what the bias mix was set against.

The steering made the DAC sweep of the v2i deck slow to converge, because every code moves unit drains by about 0.6 V on nanoamperes. The deck now allows 400 iterations a step and uses KLU, which took the 2048-code sweep from 7.4 minutes to about 5 at tt.
