# pfd: wide stayed low for 0.77 ns pulses

The wide latch was first set by an NMOS whose gate sat on the RC node that delays any. At the 0.5 ns limit that node reaches only about 0.6 V, so the set transistor could not beat the keeper before the node decayed again. We now square the RC node with an inverter and set the latch through a PMOS with full gate drive. The reset pulse clears the latch, and a long pulse sets it again after the clear, because the RC node stays high after the pulse ends.
