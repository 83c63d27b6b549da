# v2i: centering DAC steps off by 17 LSB at every 32nd code

The first DAC took its six upper bits from a unit mirror and its five lower bits from a second reference at 1/32 of the unit, copied through a PMOS mirror. Its units run in weak inversion (7.8 nA for the least bit), where the drain voltage moves the current a lot: the reference drains sat at 0.14 and 0.25 V and the outputs at ictl_p, about 0.58 V, so the lower bits came out 1.48 times too strong and the step from code 31 to 32 was -17 LSB. Making the lower bits from the same reference with longer channels was worse (-23 LSB), because long devices carry more current per W/L than short ones in this process. We now use one unit device (0.3 by 0.6 um) for every bit, binary-weighted with `m`, each drain switch with the multiplier of its sinks, and a common cascode that holds every unit drain near the reference drain. The worst DNL is then 0.15, 0.10 and 0.13 LSB at tt, slow and fast (v2i deck inside the osc bench, by hand, schematic).
