# v2i: pair in triode at the loop's operating point

In lock PFD2 gives only reset-width pulses, so both V-to-I inputs rest near 12 mV. The pair's drains sat on 1 by 1 um NMOS diodes at 0.37 V, above the gates plus |VT|, which put the pair in triode. Around that point the fractional gain d ln I/dV was 0.89 of its chord over the whole offset at tt and only 0.75 at slow (v2i deck by hand, schematic). The loop bench's oscillator gain at the band nearest 600 MHz was then 5.01 MHz/ns at tt, 3.05 at slow and 6.23 at fast, and the slow gain code wanted 11.

We now load the pair with wide 2 um NMOS diodes in weak inversion, which hold d1 and d2 near 0.2 V, and the pair stays in saturation down to 0 V at every corner. Mnm copies a quarter of the inn-side drain through its own cascode on `vcas`, so its drain sits near d2 and the copy ratio no longer follows ictl_p. Without the cascode it moved from 0.56 at slow to 0.62 at fast. The cascode has four fingers, because with one its source fell to about 2 kT/q at 125 C and slow lost another 2 %. Note that Mnm must not go straight into the `dac` node: the extra current through Mcas pulls that node down and starves the DAC units.

With headroom fixed the rest of the spread is the resistor and the ring. With the rppd the fractional gain d ln I/dV came out 0.93 of tt at slow and 1.11 at fast (v2i deck by hand), while the ring's own d ln f/d ln I is 0.66 at slow against 0.79 at fast, and the supply adds its own 5 % either way. The degeneration is now rhigh, which falls by a fifth from 27 to 125 C and so more than makes up for its wcs sheet at slow. The tails went to 20 uA and the pair to 16 fingers so that 2/gm stays near a quarter of the 18 kohm. The pair still gives 5 uA at balance and the floor stays at 20 uA (see v2i-floor-hot.md for why that matters).

| corner | K_t at the loop's point (MHz/ns) | against tt | K_t/f_out (%/ns) | against tt |
|---|---|---|---|---|
| tt | 6.43 | | 1.051 | |
| slow | 5.47 | -15.0 % | 0.925 | -12.0 % |
| fast | 7.33 | +13.9 % | 1.237 | +17.7 % |

These come from the loop bench's band and gain steps (band nearest 600 MHz at mid control, inputs of 12 and 62 mV swapped), run by hand on the schematic. The band picked at each corner sits up to 3.5 % away from 600 MHz, so K_t and K_t/f_out spread differently. Here slow's band runs at 591 MHz and fast's at 593 MHz, against 612 MHz at tt.
