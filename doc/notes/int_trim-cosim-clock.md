# int_trim: double clock edges through adc_bridge

In the first d_cosim run the fine dither count was wrong (44 ones in 100 cycles at a fraction of 0.5) and the modulator state changed twice on some reference edges. The input bridge had in_low and in_high at 0.4 and 0.6 of vdd, and a bridge reads an input between the two as x. Verilog counts both 0 to x and x to 1 as a rising edge, so every slow clock edge could clock the logic twice. We now give adc_bridge one threshold (in_low = in_high = vdd/2), which removes the x band, and the count matches the fraction exactly. Every bridge that feeds a clock into d_cosim, including the one in the lock run, needs the same setting.
