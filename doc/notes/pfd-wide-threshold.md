# pfd: wide stayed low for 0.77 ns pulses

The wide latch was first set by an NMOS whose gate sat on the RC node that delays any. At the 0.5 ns limit that node reaches only about 0.6 V, so the set transistor could not beat the keeper before the node decayed again. We now square the RC node with an inverter and set the latch through a PMOS with full gate drive. The reset pulse clears the latch, and a long pulse sets it again after the clear, because the RC node stays high after the pulse ends.

The threshold is now the instance parameter `wide_ns` (0.5 ns for the main detector, 5 ns for PFD2). About 0.16 ns of it is not the RC but the time `any` stays high beyond the output pulse and the squaring gates, so the RC scales with (wide_ns - 0.16)/0.34, split between the rppd length and the cmim side. A first cut that scaled the RC with wide_ns alone gave 0.42 ns for the main detector and left PFD2 set at every width in the sweep. Measured as the UP pulse width halfway between the last cycle that left `wide` clear and the first that set it, the pfd bench gave 0.494 ns and 5.26 ns at tt and 0.63 ns for the main detector at slow, where PFD2 lay beyond that run's sweep (by hand, schematic). With the final reset path and the sweeps widened to steps of 40 and 250 ps, tt gives 0.52 ns and 5.33 ns, and slow 0.64 ns and 6.11 ns. The rppd and cmim corners and the hot resistor make slow about 27 % longer, as the RC did before.
