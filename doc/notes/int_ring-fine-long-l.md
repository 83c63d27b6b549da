# Long-L fine legs were not binary

The first fine DAC used one unit width with L from 2 to 64 µm. Halo implants make the short unit weaker than the long legs, so bits 0 to 4 together gave 1.46 times the current of bit 5 and code 31 ran faster than code 32. The fine DAC now splits one coarse unit over 32 equal PMOS units, and the fine legs are 1 to 32 of those units, so every ratio is set by device count alone.
