# A 3 kHz bias filter does not cover flicker

The bias to the integrating ring is meant to be low-passed at 3 kHz, a corner worked out from the thermal noise of the 10 µA sink. The frozen-point noise runs show that flicker noise of the beta-multiplier core (Mn1, Mp1 and Mp2, 4 µm² each) dominates instead. At tt it gives the ring -42.5 dBc/Hz at 10 kHz and -94.4 dBc/Hz at 1 MHz, 12 dB above the ring's own mirror and 23 dB above its stages. Below the loop zero this noise reaches the output times T/(k_s r_I), so in the revised loop it gives 496 ps unfiltered and 46 ps behind a 3 kHz first-order filter. Because flicker rises towards low frequency, the jitter falls only in proportion to the corner. The 3 ps budget needs a first-order corner of about 180 Hz, a second-order filter, or a core with much larger devices. The same core feeds the V-to-I, where it gives 116 ps through the main ring with the revised loop against 2 ps budgeted.
