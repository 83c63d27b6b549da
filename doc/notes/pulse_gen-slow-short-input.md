# pulse_gen: short inputs and the 20 ns input at slow

At slow (ss, 1.14 V, 125 °C) the 0.15 ns input at code 0 comes out 0.50 ns wide, which is the input plus the stretch of the input path, so the ramp did not end the input below the comparator's trip point. The ramp is left about 5 mV low and the next input (0.2 ns) comes out 1.49 ns wide, where the line through the longer inputs gives about 1.2 ns, so the fit from 0.2 ns on fails its 5 % test (pulse_gen bench by hand, slow, codes 0 and 1, schematic). A longer stretch (0.3 µm by 0.35 µm pull-down in place of 0.5 µm by 0.13 µm) moved that output by only 30 ps, so the stretch is not what ends it.

After the 20 ns input the ramp rests 19 mV above its usual level and the following 0.3 ns input comes out 311 ps short at code 0. After the 8 ns input it is 45 ps long, so the difference comes from the part of the 20 ns input that runs after the window has closed, while the boost and the discharge both act on the ramp.

Neither is mended. The first points at the comparator's delay at small overdrive in this corner, and the second at the boost's stop level relative to the trip point there. Both are in the pending list.
