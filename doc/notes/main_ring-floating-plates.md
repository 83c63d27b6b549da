# Band units that never switched in

To halve the switches we put each unit as a cmim pair on one stage with a single NMOS between the two bottom plates. A switch from the midpoint of a series pair to vss would not do, because with complementary swings the midpoint is already at AC ground and only the common-mode load changes. With nothing else on the bottom plates, gate leakage of an on switch lifted them to about 1.1 V at tt (0.4 V at slow, 1.26 V at fast), so the switch had almost no Vgs and band 15 ran at 704 MHz, faster than band 8. A minimum NMOS from x to vss, gated by y, now holds an on unit near vss and clamps an off unit's plate at vss instead of letting it swing below ground.
