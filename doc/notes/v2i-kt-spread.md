# v2i: fine span follows the bias current times the resistor

The pair's tails come from the same mirror as the floor, but its gain is set by the rppd between the sources, so the fractional span goes as 1/(R ib). With the beta-multiplier bias, ib is 9 % higher at slow while rppd is 12 % higher, and the pair's own 2/gm grows with temperature, which leaves 0.72 of the typical current span at slow. At fast rppd is 11 % low, which gives 1.18. The supply adds its own 5 %, because PFD2's pulses swing vdd, and the ring's d ln f/d ln I is 0.66 at slow, 0.76 at tt and 0.79 at fast. K_t/f_out at N = 12 came out at 0.98 %/ns at tt, 0.57 at slow and 1.27 at fast (osc bench by hand, schematic), far outside ±20 %.

The v2i cannot take this out on its own, because its currents must stay ratios of ib. We fed its ib from 0.8 V across an rppd instead (hand run only, a controlled source stands in for the bias), and K_t/f_out became 0.96, 0.76 and 1.11 %/ns at tt, slow and fast. The bias should therefore give the v2i a current proportional to 1/R of rppd. What is left at slow (-21 %) comes from the ring's exponent and the supply.

The bias was left as it is. Most of the spread came out instead by keeping the pair out of triode and degenerating it with rhigh (v2i-pair-headroom.md).
