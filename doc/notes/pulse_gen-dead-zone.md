# pulse_gen: no output below 250 ps

The first cut gated its output with a copy of the discharge signal delayed by six long-channel inverters, to cancel the comparator lag. Any output shorter than that delay was swallowed, so inputs under about 250 ps gave nothing, which is a dead zone of about ±250 ps in the main loop. We dropped the gate and let the offset stand, because an offset that is the same on su and sd cancels in the ring and the line. The new generator adds a fixed pedestal at every rising edge instead, so even a 0.1 ns input starts a full su pulse, and the ramp rests wherever its own comparator stopped it, so the threshold does not enter the width.
