# sd share above one from rail kicks

The first line with switched starver rails gave r_D of 1.23 for sd against 1.07 for su at typical. Each rail swing couples the starvers' gate charge into nb and pb, and the kick at the end of the pulse takes about 1 ns to recover, so it adds delay that grows with the pulse width over the range we measure. Two cap_cmim capacitors now feed the opposite rail swing back into nb and pb with about the same charge (55 fF on nb, 130 fF on pb), which brought sd to 1.08 with su at 1.07.
The capacitors are sized at typical. With the lock-like pairs of the present bench, sd reads 0.96 at typical but 1.37 at fast, so the compensation does not yet track the corners.
