# pfd: lead wrong for fb leading by 0.1 ns

A first small lead latch was set by dn rising while upb was still high. Because dn comes one output inverter after dnb while upb falls straight at the ref edge, the set window was only about 30 ps at 0.1 ns of phase error, and the weak latch did not flip. We replaced it with a true single-phase flop that samples fb at the rising edge of ref, which is the definition of lead, and its setup time is a single gate delay.
