# Isolated pulses under-read the su share

Measured with one steering pulse at a time, the su pair at 1.6 times the stage starver read about 1.1, close to the stopped stage's 1.1 for sd. Driven as in lock, with UP and DN ending together and the leading one longer by the phase error, the same line read 1.97 for su and 0.89 for sd at typical. We did not find what held the isolated pulses back, and the bench now uses the lock-like pairs. The long-short difference of the pairs must span about two stage delays, because a difference of one stage moved the shares by up to 15 % from one netlist change to the next.
