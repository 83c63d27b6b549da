# v2i: oscillator gain 24 % low at slow and cold

At ss, 1.14 V and -40 C with wcs passives, K_t/f_out at the band nearest 600 MHz came out 0.79 %/ns against 1.04 at tt, and 0.83 against 1.07 at the band nearest 300 MHz (osc deck by hand, schematic). That is 24 % below tt, outside the ±20 % that the gain code needs. The other three crossings stay within -9 and +5 %.

Most of the loss is in the V-to-I. Its current at ±0.42 V of input difference moves by -8.1 and +7.4 % there, against -10.1 and +9.4 % at tt (v2i deck by hand). That is a fifth less log span than at tt, while the ring follows its current about as well as at tt (d ln f/d ln I of about 0.71 against 0.75, from the two decks). The rhigh degeneration was chosen because it falls by a fifth from 27 to 125 C, which makes up for the ring's weak current exponent at the slow corner. At -40 C the same resistor is above its tt value, so with ss devices the pair loses gain where the slow corner had gained it. The pair itself stays saturated (92 mV of margin, v2i headroom deck), so this is not the triode problem of `v2i-pair-headroom.md`.

The loop can still take it. Scaling the slow corner's code 5 by the ratio of K_t/f_out (0.79 against 0.89) asks for k_s of about 0.85, which code 6 gives (estimate). That is the top of the 1 to 6 that the architecture allows, so nothing is left for mismatch. We did not mend it here. A degeneration of rhigh and rppd in series would flatten the resistor's temperature slope and trade part of the slow corner's gain at 125 C for gain at -40 C. The split would have to be set on the osc bench at slow, slow and cold, and tt together. A span code set at calibration, which the architecture names as the alternative, would remove the spread altogether.
