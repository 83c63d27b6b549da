# Overlapping su and sd stalled the line

With sd stopping the starvers at their source rails and su switching in a second starver pair, a coincident pair of 0.2 ns detector pulses slowed the edge in transit by 1.15 ns instead of leaving it alone. A starver whose source rail is lifted to vdd conducts backwards into its stage node, and that current cancelled the su pair while both pulses were high. We first made sd act only while su is low and su only while sd is low, with two NAND gates, which left -0.47 ns at typical. The backward current also undid part of a stopped transition, so sd read 1.37 at fast against 0.96 at typical. The starvers now keep their sources on the rails and sd opens a switch between each starver and its stage, so nothing conducts backwards. The reset-width pair now moves the edge by -7 ps at typical, -28 ps at slow and -3 ps at fast.
