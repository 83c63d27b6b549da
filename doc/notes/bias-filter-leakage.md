# Gate leakage moved the filtered bias by up to 15 %

The first low-pass for the ring and line bias was an NMOS gate capacitor (20 by 20 µm) behind six long NMOS devices with their gates at vdd. Both leak through the thin gate oxide. The capacitor drew about 3 nA and the series devices injected a few nA, and across some 25 MΩ that left the filtered gate up to 9 mV low at slow and 125 °C and up to 22 mV high at fast. The ring output then drifted about 3 % differently from the unfiltered outputs and its level moved by 11 to 16 % at fast.

We changed two things. The capacitor is now a PMOS with its well at vss, whose gate current is about 1/200 of the NMOS one for a quarter of the capacitance per area (1.46 pF against 5.8 pF for 400 µm² at tt and 125 °C). The series devices take their gate from a diode stacked on the mix node, about 0.35 V above it, so they tunnel little and their resistance tracks the diode current. What is left is mostly the gate current of the two sinks on the filtered node. The drop is under 1 mV up to 42 °C at every corner and reaches 3 mV at tt and 9 mV at fast at 125 °C. The degenerated sinks turn the 9 mV into about 2 % less current than the unfiltered outputs, which the drift figures include. Larger sink gates on that node would leak more, so they stay at 16 µm².
