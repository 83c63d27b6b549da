# Ring frequency not following its current at slow

The fine span was 1.17 at slow against 1.40 at tt even with the v2i's current span of 1.57 at slow. The starving devices dropped only about 50 mV on average, and f followed I^0.35 at slow against I^0.54 at tt, because the weak ss inverters and latches rather than the starving current set the edge rate. Making every stage's inverters and latch three times wider (m) raised the ratio of the log spans, slow to tt, from 0.45 to 0.64, and a weaker latch made it worse. The price is about 0.5 mA more supply current at 0.6 GHz.
