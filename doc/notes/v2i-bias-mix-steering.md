# bias: V-to-I mix retuned again for the held DAC node

The V-to-I's falling mix (7 PTAT and 14 CTAT units) had been set against a V-to-I whose floor lost about half its current at 125 C (`v2i-floor-hot.md`). Once the `dac` node was held up and the off units steered away (`v2i-dac-leakage.md`), the main ring at fixed codes rose from -40 to 125 C by 6.4 % at tt, and by 14.4 % at fast (osc deck by hand at band 8, mid code, schematic). The V-to-I has no temperature slope of its own to offer, so the mix is the place to take it out. It is now 5 PTAT and 17 CTAT units, which keeps ib_v2i within 1 % of its old value at tt and 27 C and steepens its fall by about 14 % over the range. The same runs then gave +0.7 % at tt, +1.7 % at slow and +3.6 % at fast. The flat mix of the other outputs is unchanged.
