# ctrl: logic bench cases that held only at one corner

Around the model with the fast parameters, the case of a ring that never reaches 50 MHz calibrated and locked, because full coarse trim gains 82 % there (3,970 ppm a step from code 48) and the ring ran only 40 % slow. The lock it found was also counted against the next case, so the slow main ring case failed too. The ring now runs 60 % slow, which full trim cannot reach at any corner. With the tt parameters the check of the band at N = 9 failed while the controller was right. Bands 8 and 9 sit 3.4 % either side of 450 MHz, the same 9 counts from the 256-cycle window, and the check took the nearer by frequency while the controller keeps the first best count. A band within one count of the nearest is now accepted.
