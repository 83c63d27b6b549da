# A 3 kHz low-pass in the bias does not make its noise small

The ring and line outputs are low-passed at 0.8 to 2.5 kHz, but the filter does not bring the bias noise down to the level that R3-8 asks for. Two parts stay, and neither can be filtered inside the bias.

The first is the filter's own resistance. Its thermal noise reaches the sink gates below the corner and falls only as 1/f above it, so at 10 kHz the density is set by C·√R and not by the corner. With 4.4 pF the filtered output carries 3.8 pA/√Hz at 10 kHz at tt (3.7e-7 of the current), about a third of the unfiltered outputs. The second is the output sink itself, whose channel noise appears at its drain after any gate filter. With the 0.2 V degeneration it is about 0.96 pA/√Hz (9e-8) at 100 kHz. A sink with 10 µA and well under a volt of headroom cannot go much lower, because its fractional noise is about √(4kT/(I·V)).

Referred to the output the way R3-8 does it (0.775 of the fractional current as ring frequency noise, times 1.2 µs up to 200 kHz and falling as 1/f above), the filtered output gives an estimate of 54 to 64 ps rms from 10 kHz to 10 MHz at the three corners and both crossings, and an unfiltered one 235 to 273 ps. The budget is 3 ps. The low-pass that removes most of this has to sit on the ring's and line's own mirror gates, behind their input diodes, and it needs C·√R large enough for the density at 10 kHz, not only a low corner.
