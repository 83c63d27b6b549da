# int_ring: steering legs at four times their width

The planted slip for the ring's steering is every leg (Psu, Psug, Nsd and Nsdg) entered at four times its width, with the junction areas left as they were (`tests/faults/int_ring_steer_width.patch`). It puts the loop zero about three times higher, which the model bench is meant to see as peaking on the whole reference.

The slip does not give four times the share. The sd legs are diodes beside Nnb, so their share goes as W/(W + 16 µm) and not as W, and the su legs inject into the same node. On the vcdl deck at tt (trim 88, by hand, schematic) the patched ring reads r_I of 0.131 for su and 0.140 for sd, 3.2 and 3.3 times the 0.041 and 0.043 without the slip, and r_I/r_D is 0.146 against 0.045. The line's shares stay within 2 % of their values without the slip, and D/T does not move. The model bench has not been run on the patched copy.
