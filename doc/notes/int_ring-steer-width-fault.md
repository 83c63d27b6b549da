# int_ring: steering legs at four times their width

The planted slip for the ring's steering is every leg (Psu, Psug, Nsd and Nsdg) entered at four times its width, with the junction areas left as they were (`tests/faults/int_ring_steer_width.patch`). It puts the loop zero about three times higher, which the model bench is meant to see as peaking on the whole reference.

The slip does not give four times the share. The sd legs are diodes beside Nnb, so their share goes as W/(W + 16 µm) and not as W, and the su legs inject into the same node. On the vcdl deck at tt (trim 88, by hand, schematic) the patched ring reads r_I of 0.131 for su and 0.140 for sd, 3.2 and 3.3 times the 0.041 and 0.043 without the slip, and r_I/r_D is 0.146 against 0.045. The line's shares stay within 2 % of their values without the slip, and D/T does not move. The model bench has not been run on the patched copy.

## Caught at every corner

The clean-clone CI run of `be4e499` did not count the slip as caught: the vcdl deck of the block parameters found no operating point at fast under it (now held by a 1,000 TΩ shunt, `vcdl-fault-operating-point.md`). On the patched copy by hand the model bench then stopped with exit 1 at fast, because at N = 6 no gain code crossed over near 1.4 MHz (1.41 to 2.67 MHz) and the bench took that as its own failure. A loop whose codes all miss the crossover is a finding of the design, so it is now printed as one, while a flat or rising count still fails the bench. With both changes the model bench under the slip reads peaking_n12 of 3.42 dB at fast and 2.37 dB at slow by hand, and the clean-clone CI run of `85b53bd` counted the fault as caught.
