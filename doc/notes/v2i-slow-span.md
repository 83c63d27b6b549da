# Fine span too narrow at the slow corner

With the degeneration resistor at 85 um (about 44 kohm) the fine span was 1.27 at tt but only 1.12 at the slow corner, so adjacent bands overlapped by 3.8 % there. The v2i's current swing is set by the resistor, while its mid-range current follows the bias, which runs 14 % higher at slow while rppd is 10 % higher. Cutting the resistor to 62 um and moving the range up by 8 % still left 1.16 at slow. A MOS in triode or an undegenerated pair biased from the same beta multiplier would scale the same way, since its conductance also goes as 1/R, so the fix went into the ring (main_ring-slow-span.md). With the stronger ring the resistor is 112 um, which gives 11.5 MHz/ns at tt and a span of 1.21 at slow.
