# Wide single-finger devices in the ring mirrors

The first ring and bias netlists drew the starving devices and the beta multiplier's wide transistors as single fingers (up to 64 um). A PMOS of 64 um mirroring a 2 um diode at 30 uA carried 59 uA instead of about 900 uA, and above roughly 5 um the sg13_lv PSP models stop scaling with width. Every device wider than 4 um is now drawn as a unit finger with `m`, so the mirror ratios are exact multiples of the diode, and the bias resistor was retuned (rppd 0.5 um by 40 um) once the multiplier's pair was right.
