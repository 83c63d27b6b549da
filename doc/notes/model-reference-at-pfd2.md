# Reference phase reaches the output through PFD2

A reference phase-modulation sweep of the model at N = 12 gave a closed-loop response far from the L/(1 + L) that the small-signal L(s) predicts. With the same modulation on the rising reference edge alone the model agrees with L(s) within a few percent, so the model of the main loop is sound. The difference is PFD2, whose other input is the reference's falling edge. A reference that moves late by Δ delays the line's edge by only k_s r_D Δ through the main PFD, so PFD2 sees its edge lead by (1 − k_s r_D) Δ and speeds the main ring up, against the reference. Only the integral path pulls the output back. The transfer from reference to output is therefore (L − G)/(1 + L), where G is the path from a PFD2 offset to the output (L without the steering factor k_s (r_I/(sT) + r_D)), not L/(1 + L).

How it goes wrong depends on k_s r_D. With the first-cut shares at tt (k_s r_D about 0.34, code 5) the whole-reference response peaks by 7.1 dB with a bandwidth of 3.2 MHz at N = 12, while the main loop alone gives 1.74 MHz and 1.65 dB (model bench by hand, parameters from the block benches at tt, small-signal 3.22 MHz and 1.73 MHz). With the shares the revision aims for (r_D 0.9, r_I 0.025, K_t 6 MHz/ns at N = 12, the tt filter) the small-signal form gives, at the code nearest a 1 MHz crossover (code 5, k_s r_D about 0.65), no peak and a bandwidth of 0.56 MHz, against 1.69 MHz for the main loop. Code 4 gives 1.09 MHz and code 6 gives 0.32 MHz, because the proportional terms cancel more completely as k_s r_D approaches 1. The model bench prints both figures, `bandwidth_nN_mhz` from the whole reference and `main_loop_bandwidth_nN_mhz` from the rising edge alone, plus the small-signal value of each. The jitter budget should refer the reference's own noise through (L − G)/(1 + L) too. A fix changes the architecture, so it is listed for a review of the loop rather than mended in the model.
