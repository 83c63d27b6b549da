# model: overlapping steering pulses moved the line

The line model raised its speed by `r_d_up` while `su` was high and lowered it by `r_d_dn` while `sd` was high, adding both while they overlapped. In the circuit each switch acts only while the other pulse is low, so an overlap cancels, and the vcdl bench reads only -4 ps for the reset-width pair. The model moved every edge by (r_d_up - r_d_dn) times the common part of the two pulses instead, about -0.21 ns a cycle at tt, and the first steered edge of a start came 0.2 ns late. The line model and the DR-6 bookkeeping of the first steered edge now steer only while one pulse is high, and `test_line_steering_known_answer` checks the delay for lone, overlapping and partly overlapping pulses with unequal shares.
