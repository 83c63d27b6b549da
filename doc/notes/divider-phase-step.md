# divider: phase step through a sampled mux

The gain trim needs the divider's rising edge to move by about 0.25 ns on command. The plain way, a capacitor switched onto an internal node, was not used. When the switch closes while the node sits at the rail, the node shares its charge with the empty capacitor and dips by C_sw/(C_sw + C_node), which is more than half the supply for any capacitor large enough to give 0.25 ns. In lock the controller's edges sit close to the divider's rising edge, so such a dip could show up at the PFD as an extra edge.

Instead `out_b` goes to the output inverter either directly or through an inverter, an rppd and cmim RC and a squaring inverter (`dly`), through a transmission-gate mux. `step` is sampled by a true single-phase flop on the rising edge of `dly`, which is the delayed copy of the falling output edge. At that moment both mux inputs are high, so the select changes while they agree and the output cannot glitch. A change of `step` anywhere from one output falling edge to the next moves the following rising edge, and the falling edge that samples it is the only point to avoid. The controller should change `step` on a reference rising edge, which in lock is three clock cycles ahead of the sampling edge at every ratio from 6 to 12. The flop's output node is dynamic while `out` is high and a falling `dly` pulled it to -0.35 V at tt, so it carries a weak keeper.

The first RC (rppd 20 µm, cmim 4.4 µm square) gave 632 ps at tt, and the squaring inverter alone took 190 ps because it was small and also drove the flop and the mux. With both inverters doubled and the RC cut to 8 µm and 3.8 µm square, the two signs agree to within 1.2 ps at every corner and crossing, because both are the same delay difference (divider bench by hand, N = 12 at 0.8 GHz, schematic):

| run | step rise (ps) | step fall (ps) | clock to out (ns) |
|---|---|---|---|
| tt | 229.3 | 229.3 | 0.271 |
| slow | 298.7 | 298.7 | 0.382 |
| fast | 178.8 | 178.7 | 0.200 |
| slow and cold | 316.3 | 316.4 | 0.372 |
| fast and hot at 1.14 V | 188.6 | 188.7 | 0.253 |
| slow transistors, fast passives | 244.0 | 244.0 | 0.382 |
| fast transistors, slow passives | 224.1 | 224.1 | 0.201 |

At slow with N = 6 the step is 300.7 and 299.5 ps, and the one-period change to 7 counts 7.005 cycles, within the bench's 0.01.
