# buffer: both targets in one run after a band switch

To share one ring start between 0.6 and 0.3 GHz we tried switching the band code inside one transient (buffer deck edited by hand, tt, schematic). From band 4 to band 14 at 20 ns, the ring settled at once, but at 297 MHz with 49.0 % duty, where a run that starts in band 14 settles at 290.6 MHz with 48.8 %. The bank units switched in carry the state they had while off, and 25 ns later the frequency had not moved toward the fresh start. The other direction, band 14 to band 4, only switches units out. It came to 1,716 to 1,720 ps within two cycles, as a fresh start does after 30 ns, and read 48.3 to 48.4 % duty against the 48.1 to 48.2 % that a fresh start reads 15 to 30 ns after en.

We kept one run per target. With a skip of 5 ns past the switch, one run would save only about a tenth of the 40 ns that the two runs simulate, and it moves the 0.6 GHz duty by 0.2 % points against the bench's earlier figure, close to the 0.3 % points that the figure may move.

Running the 0.6 GHz target first, so that the longer 0.3 GHz run is sized from a scaled guess, cost a run instead. The osc bench's 7.6 % band step, scaled from band 4, put the first guess for 0.3 GHz at band 13, half a band off. The bench now runs 0.3 GHz first and keeps its own band step of 7.3 % for the guesses.
