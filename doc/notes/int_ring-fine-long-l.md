# Long-L fine legs were not binary

The first fine DAC used one unit width with L from 2 to 64 µm. Halo implants make the short unit weaker than the long legs, so bits 0 to 4 together gave 1.46 times the current of bit 5 and code 31 ran faster than code 32. Every fine leg is now a group of the same 0.5 by 2 µm NMOS unit on its own diode, with 1 to 32 units per bit, so every ratio is set by device count alone.
