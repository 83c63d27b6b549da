# pulse_gen: short inputs got a second pedestal

The pedestal capacitor shares its charge with the ramp while `up` is high and again during `su`, and it is emptied in between pulses. After a 0.1 ns input the comparator trips about 0.3 ns after `up` has fallen, and a reset gated by `su` or by a fast NOR had already started to empty the capacitor in that gap. The 0.1 ns pulse then got part of a second pedestal and came out 100 to 500 ps long. The reset is now a NOR of `up` and the comparator output with a weak pull-up and a small load, so it needs about 1 ns to turn on and the comparator always wins.
