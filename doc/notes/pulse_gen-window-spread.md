# pulse_gen: the window follows the cmim corner

The window that caps every output is a 2.5 µA copy of ib charging a cmim capacitor up to an inverter's trip point, so its length follows the capacitor's corner as well as the transistors. The latest output end after the reference edge was 6.30 ns at tt, 5.79 ns at fast, 6.90 ns at slow (codes 0 and 1), 7.19 ns at ss 1.14 V -40 °C, 5.33 ns at ff 1.14 V 125 °C, 5.05 ns at ss with bcs passives and 7.99 ns at ff with wcs passives (pulse_gen bench by hand, schematic). The two crossings of the passives against the transistors bracket it by ±23 %, so no single timer capacitor meets both the 7 ns end and a linear range of 6 ns there. This is not mended. The window needs a time that does not follow the passives, for example one taken from the reference or from the delay line, whose stages are trimmed to the reference period.
