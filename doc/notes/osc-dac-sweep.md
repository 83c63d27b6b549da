# osc: the centering DAC sweep sets a third of the bench's CPU

The osc bench reads the centering DAC from one DC sweep of the v2i deck over all 2,048 codes. At tt it took 226 to 247 s of the bench's 730 to 850 s (osc bench by hand, schematic). A DC point that does not converge within 400 iterations falls back to gmin stepping, and 330 of the 2,048 codes did so. With 100 iterations in place of 400 (v2i deck edited by hand to codes 0 to 383, tt) the first 254 codes took about as long, because gmin stepping then ran more often.

The worst step is most likely not the DAC's own. It sits at single codes whose neighbours step the other way by about as much (2016 at -0.44 LSB and 2017 at +0.37 LSB, 1056 and 1057, 580 and 581). One code's current is off by about 0.4 LSB, which is 1e-4 of the mirror current, inside the sweep's default relative tolerance of 1e-3. A change to the sweep (step, iteration limit, solver) can therefore move `center_dnl_lsb` and `center_dnl_code` by more than the 0.5 % that a shorter bench may move them, so the sweep is run as it was. Only the input sweep that follows it in the same deck, which the osc bench does not read, is cut to one point.

A true DNL reading needs a relative tolerance near 1e-6 on the control current, which would make the sweep slower still. Which codes to sweep, and how tightly, belongs to the v2i deck and to the figure's definition rather than to the osc bench.
