# model: gain trim count one cycle short of the controller's

The model bench printed `gain_target_nN_cycles` = 9.14 on the example parameter file, with counts of 12.5, 11, 10.5, 9.5, 8.5, 7.5, 7 and 6 for codes 0 to 7, while the controller's default target was 10.9 cycles. Around the same model the controller itself summed 88 over 8 steps at code 3 and 79 to 80 at code 4 (11.0 and 10.0 cycles), so the two were counting differently, not measuring different loops.

There were two differences. The bench counted from the first edge after the step to the first flipped edge, while the controller counts the first affected edge as well, so every count was one short. The bench also took the sign against the mean error over the 0.5 µs before each step. Before the step back that window still holds the tail of the first step's response, which moved the down count one cycle earlier than the up count (10 and 9 at code 3). The controller counts `lead` against zero, which the integrator trim has centred.

The bench now counts the phase error as `lead` sees it, against zero, including the first affected edge. On the example file the counts are 15, 13.5, 12, 11, 10, 9, 8 and 7 at both N = 6 and N = 12, and the count at a 1.4 MHz crossover is 10.64 cycles (model bench by hand). The controller's targets are now sums of 85 at both ratios. The bench reads `GAIN_SUM_N6` and `GAIN_SUM_N12` from the controller's top and fails when either lands more than one code from the model's own target (`gain_target_gap_nN_codes`, 0.01 codes now). The stand-in's counts of 11.38 and 10.00 at codes 3 and 4 (N = 6) agree with these within half a cycle, so the stand-in is unchanged.
