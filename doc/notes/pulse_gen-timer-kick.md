# pulse_gen: the window timer kicked ib and gave memory

With the timer's current source switched at its drain, the drain sat at vdd between pulses and fell to 0 V at the start of every busy period. Its gate-drain charge pulled the shared ib node down by 10 to 20 mV, and ib recovered over several nanoseconds. The charge current of the ramp follows ib, so the rest level after a pulse, and with it the next output, depended on the previous pulse. A 0.3 ns input after an 8 ns input came out 94 ps longer than before it at tt, code 3 (pulse_gen bench by hand, tt, schematic).

The timer current is now steered to ground between pulses, as the charge current already was, and a 0.5 pF PMOS capacitor holds ib. The same pair of inputs then differed by 35 ps, and by under 40 ps at every code after the charge-stop change below it (see pulse_gen-charge-stop.md).
