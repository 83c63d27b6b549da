# out_buffer: duty cycle 52 % from the output chain

The reduced buffer (input inverters, a cross-coupled pair between `inp_b` and `inn_b`, then an inverter, a NAND with `en` and the 100 fF driver) first gave 52.2 % at 0.6 GHz and 51.1 % at 0.3 GHz in the buffer testbench at tt. The skew was the same 36 ps at both frequencies. The rising edge of out starts with the pull-up of `o1`, which was faster than the pull-down that starts the falling edge. We trimmed that PMOS from 2 um to 1.3 um, which gave 50.1 % at tt and 49.98 to 50.39 % at the slow and fast corners. This note replaces the one on the set-reset latch of the first cut, which is no longer in the design.
