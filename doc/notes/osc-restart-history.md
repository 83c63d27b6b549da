# osc: a later point of a deck inherited the last run's operating point

The osc deck ran up to four points, each with its own `tran` after an `alter` of the code and the offset. ngspice started each later operating point from the state the last run ended in. The bottom plates of the switched-out bank units are held only by leakage, so their levels, and the ring's load with them, depended on that history. At fast, band 12 at code 2047 and +7 ns read 522.976 MHz as the third point of its band's deck and 524.855 MHz in a run of its own (+0.36 %). Band 6 at the same point read 777.502 MHz both ways (osc bench and osc deck by hand, schematic).

A seed does the same. When the band runs took the node voltages of band 8 as `.nodeset` lines to skip the gmin stepping of each operating point (560 to 660 iterations, about 2 s), band 6 at code 2047 read 774.705 MHz at fast (-0.36 %), while at tt the gain points moved by only 2e-5.

Both decks now `reset` the circuit before every later point or band, which keeps the altered sources and makes ngspice find the operating point from scratch. Bands 6 and 12 then read 777.50219644 and 524.85540234 MHz in one osc_bands run, the same to ten digits as a run of their own. The bench therefore keeps the gmin stepping of every start. Its figures at fast can differ from the earlier bench's by up to about 0.4 % where the earlier one read a point after another (`band_12_high_mhz`), and the fresh start is the reading we keep.
