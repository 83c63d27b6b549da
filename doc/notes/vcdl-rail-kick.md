# sd share above one from rail kicks

The line with switched starver rails gave r_D of 1.23 for sd against 1.07 for su at typical. Each rail swing couples the starvers' gate charge into nb and pb, and the kick at the end of the pulse takes about 1 ns to recover, so it adds delay that grows with the pulse width over the range we measure. Capacitors feeding the opposite rail swing back into nb and pb helped at one corner only (sd 0.96 at typical and 1.37 at fast with 55 and 130 fF, 0.82 and 1.08 with twice that). The rails are gone now (see vcdl-reverse-starver.md), so the starvers' gates and sources never swing.
