# pulse_gen: discharge units in weak inversion gave 30 % less gain

The first cut of the time amplifier drew its discharge current from 1 µm by 1 µm units at 0.31 µA, which sit in weak inversion (vn about 0.25 V). At tt, code 3, the ramp fell at 128 mV/ns during the input and rose at 48 mV/ns after it, so the gain was 3.6 against the designed 83/16 = 5.2 (pulse_gen bench by hand, tt, schematic). A current probe in a copy of the netlist showed 20.4 µA of discharge where the mirror should give 25.9 µA, and vn dropped by 2 mV at each input edge, which is several percent of current in weak inversion.

Long units (0.5 µm by 4 µm) moved the mirror into strong inversion, but the gain stayed near 3.7. The rest of the loss came from the common drain of the legs. It follows the ramp while the input is high, and when the input ends it keeps the charge it gave up, which the follower then restores from vdd. That node carried the drains of up to 143 units (about 40 fF against 110 fF on the ramp) and grew with the code, so it also bent the code steps. A cascode now holds the leg drains at about 0.2 V, and only the cascode's drain, the input switch and the follower follow the ramp. Its gate comes from a weak diode (0.3 µm by 6 µm at 2.5 µA, about 0.74 V at tt). The first diode we tried gave 0.55 V, which put the legs in triode at 0.07 V and gave only 16 µA.
