# Ring shares depended on the other sign

Driven as in lock, the ring read r_I of 0.015 for su and 0.042 for sd at typical, although isolated pulses gave 0.031 for both. The sd legs were diodes beside Ppb, so sd moved pb, and the su legs copy pb into nb. The slow pb node was still displaced when the other sign's excess came, which weakened su after an sd pulse and strengthened sd after an su pulse. The sd leg is now a small diode beside Nnb whose source is a local inverter of `sd`, so both signs act on nb alone and the PMOS side follows through Nmp. The ring reads 0.033 and 0.030 at typical, 0.025 and 0.025 at slow, and 0.040 and 0.034 at fast.
