# pulse_gen: output pulses 0.9 ns too long

The first cut gave 1.85 ns at code 5 for a 1 ns input instead of 0.75 ns. The auto-zeroed inverter comparator follows a 44 mV/ns ramp with a lag of a few hundred picoseconds, and the extra inverters and the latch behind it added as much again, so the discharge ran on well past the rest level. We dropped the spare inverters and now gate the output with a copy of the discharge signal delayed by six long-channel inverters, which removes the same fixed time from the start of every pulse. The chain length (L = 0.49 um) is tuned at the typical corner only, so the residual offset moves with the corner.
The delay gate was later removed because it swallowed every output shorter than itself (see pulse_gen-dead-zone.md).
