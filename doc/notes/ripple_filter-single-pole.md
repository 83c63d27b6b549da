# ripple_filter: two poles under 13.5 MHz do not fit the latency budget

Two real poles at or below 13.5 MHz give a group delay of at least 2/(2 pi 13.5 MHz), about 24 ns at the fast corner and some 34 ns at slow, where the loop leaves the filter about 15 ns next to half a reference period and the detectors. The two-section ladder of the first loop already had 26 to 37 ns. We went to a single rppd and cmim section (about 40 kohm and 0.32 pF with the v2i gate) whose one pole sits at 10.9 MHz at tt, 9.0 MHz at slow and 13.2 MHz at fast, with 14.7, 17.7 and 12.1 ns of delay (filter deck by hand, schematic). The price is attenuation at 50 MHz, -13.5 dB at tt and -11.9 dB at fast against about -24 dB before, so the reference spur now depends on the centering DAC holding PFD2 near zero offset. The next pole, from the resistor's own capacitance, is far above 1 GHz.
