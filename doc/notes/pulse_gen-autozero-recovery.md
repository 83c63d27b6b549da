# pulse_gen: auto-zeroed comparator could not recover after 8 ns

An intermediate version reset the ramp to the trip point of its first inverter, with the inverter's input and output shorted between pulses. At code 7 an 8 ns input gives about 9.4 ns of output, which leaves 2.4 ns before the next reference edge, while the reset settled with a time constant of 1.3 ns. The following short pulse came out 8 % short. A wider reset switch made the loop ring, and the two inverters at mid-rail drew 170 µA. We returned to a self-referenced ramp, which rests where its own comparator stopped it and needs no reset.
