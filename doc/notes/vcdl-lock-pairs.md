# Isolated pulses under-read the su share

Measured with one steering pulse at a time, the su pair at 1.6 times the stage starver read about 1.1, close to the stopped stage's 1.1 for sd. Driven as in lock, with UP and DN ending together and the leading one longer by the phase error, the same line read 1.97 for su and 0.89 for sd at typical. The lock-like reading is what a stage whose starvers set the current should give (1.6 for the su pair, a little under 1 for a stopped stage), and we did not find what held the isolated pulses back. The bench now uses the lock-like pairs, and the su pair was cut to 0.8 of the starver, which gives 1.16 and 0.96 at typical. The two signs are still 17 to 26 % apart at the corners.
