# Overlapping su and sd stalled the line

With sd stopping the starvers at their source rails and su switching in a second starver pair, a coincident pair of 0.2 ns detector pulses slowed the edge in transit by 1.15 ns instead of leaving it alone. A starver whose source rail is lifted to vdd conducts backwards into its stage node, and that current cancelled the su pair while both pulses were high. The rails now come from two NAND gates, so sd acts only while su is low and su only while sd is low. The same pair now moves the edge by about -0.2 ns at typical, which is the difference of the two pulse widths.
