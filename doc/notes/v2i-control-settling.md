# v2i: control copies at 1/48 settle too slowly

To save about 0.05 mW we halved the v2i's ictl_p and ictl_n diodes to 1/48 of the ring's starving devices, with half the current. The ring's start then kicked ictl_p down by 5.5 mV and ictl_n up by 12 mV, still off 15 ns after `en`, and the osc deck read the band 4 frequencies 2.7 % high against a 40 ns settle. The same diode poles sit inside the loop. We went back to 1/24, where the two settle times give frequencies within 0.2 % (osc deck at tt by hand, schematic), and took the saving from the floor reference instead, which now runs at 3/8 of the floor current.
