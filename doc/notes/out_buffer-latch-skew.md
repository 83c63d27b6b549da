# out_buffer: duty cycle 45 % from latch skew

The first cut gave a duty cycle of 45.1 % at 0.6 GHz (buffer testbench, tt). The set edge reached `out` through one more gate than the reset edge, because the set-reset latch flips `q` first and only then `qb`, and the slow three-input NAND on `qb` made that extra step 73 ps long. We moved `en` out of the latch into an AOI21 reset pulse gate, so `qb` became a plain NAND2, and halved the PMOS of the reset path's second inverter (2 um to 1 um) to slow the reset edge by about one gate delay. The duty cycle is now 49.8 % at tt, and the skew between the two paths stays under 10 ps at the slow and fast corners.
