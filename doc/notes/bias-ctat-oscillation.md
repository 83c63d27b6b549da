# CTAT loop of the bias oscillated after start-up

The CTAT core forces VGS of Mn3 across r2 through a two-stage loop (Mn3, then Mn4 and the Mp4 to Mp5 mirror). Its DC gain is a few thousand, and the poles at cb (megohms) and ca (r2 with the Mn3 gate) sit within a decade of each other. In the start-up run from a supply ramp it settled at first, then began to ring near 2 MHz after about 200 µs and grew until the transient crawled (trap integration, tt). Gear integration hid it by damping the ringing. We replaced the 150 fF capacitor from cb to ground with a 0.5 pF cmim from cb to ca, which splits the two poles. The same run now settles cleanly at every corner and both crossings.
