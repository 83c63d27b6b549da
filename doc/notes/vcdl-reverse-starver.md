# Overlapping su and sd stalled the line

With sd stopping the starvers at their source rails and su switching in a second starver pair, a coincident pair of 0.2 ns detector pulses slowed the edge in transit by 1.15 ns instead of leaving it alone. A starver whose source rail is lifted to vdd conducts backwards into its stage node, and that current cancelled the su pair while both pulses were high. The rails now come from two NAND gates, so sd acts only while su is low and su only while sd is low. The reset-width pair now moves the edge by -0.47 ns at typical (-0.70 ns at slow, -0.24 ns at fast). The generator starts su about 0.1 ns ahead of sd, which accounts for only part of that, and the rest is not explained yet.
