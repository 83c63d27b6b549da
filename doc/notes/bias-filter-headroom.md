# Filter devices near cut-off with ss transistors and bcs passives at -40 °C

The series devices of the ring and line low-pass take their gate from an NMOS diode stacked on sa, and that diode is fed from vdd by one PMOS unit. With ss transistors, bcs passives (more current through lower resistance) and -40 °C, sa rises to 0.74 V and the gate reaches 1.16 V, so the series devices see 0.42 V with body effect and the PMOS unit is in triode. The bias bench alone still settles there (corner 0.87 kHz). The osc deck with the V-to-I and main ring at that crossing does not find its operating point with default options, and with gmin at 1e-15 it lands in a state with the filtered node at 0.33 V, 0.41 V below sa. The first-cut bias converges there.

Two repairs were tried and dropped. PMOS series devices in a well tied to sa, with the gate one diode below, had headroom to spare but charged the filter node at a few millivolts per microsecond after start-up, so the settling passed 3 ms at tt. Halving the sink degeneration and widening the gate diode gave 0.1 V of headroom at that crossing, but the corner fell to 0.67 kHz at tt, the noise at 10 kHz rose by half and leakage moved the filtered node 10 mV at fast and 125 °C. What worked was to lower sa itself. The mix diodes and sinks are now 8 by 2 µm instead of 4 by 4 µm, the same gate area at four times the W/L, which takes about 0.1 V off their VGS. At that crossing sa is now 0.63 V and the gate 1.06 V, the osc deck converges with default options, and the drift run passes there (2.3 %).
