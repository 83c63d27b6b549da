# The integrating ring's own mirror sets its phase noise

At tt and mid trim (51.8 MHz, 353 µA) the ring's five stages give -117.8 dBc/Hz at 1 MHz and -65.9 dBc/Hz at 10 kHz, with the flicker corner near 150 kHz. The ring's own current mirror gives -107.0 dBc/Hz at 1 MHz and -55.1 dBc/Hz at 10 kHz, 11 dB more. Its noise reaches every stage at once through `ib`, `nb` and `pb`, so it adds coherently over the five stages. In the revised loop the mirror alone gives 116 ps at the output against 8 ps for the whole ring. The largest terms are XPref, the diode that takes the 10 µA bias (98 ps), then XNnb (51 ps), XPbase (24 ps), the coarse MSB leg XPc7 (19 ps), XNmp (19 ps) and XPpb (18 ps).

A low-pass on the `ib` gate line between XPref and the DAC gates would filter XPref together with the bias block, and leave the steering legs untouched. XNnb, XNmp and XPpb sit on `nb` and `pb`, where the steering legs act, so they cannot be filtered without slowing the steering. They need much more gate area, or the steering must move to separate switched legs in each stage so that `nb` and `pb` can be filtered as well.
