# Reference phase reaches the output through PFD2

A reference phase-modulation sweep of the model at N = 12 gave a closed-loop response far from the L/(1 + L) that the small-signal L(s) predicts. With the same modulation on the rising reference edge alone the model agrees with L(s) within a few percent, so the model of the main loop is sound. The difference is PFD2, whose other input is the reference's falling edge. A reference that moves late by Δ delays the line's edge by only k_s r_D Δ through the main PFD, so PFD2 sees its edge lead by (1 − k_s r_D) Δ and speeds the main ring up, against the reference. Only the integral path pulls the output back. The transfer from reference to output is therefore (L − G)/(1 + L), where G is the path from a PFD2 offset to the output (L without the steering factor k_s (r_I/(sT) + r_D)), not L/(1 + L).

How it goes wrong depends on k_s r_D. With the first-cut shares at tt (k_s r_D about 0.34, code 5) the whole-reference response peaks by 7.1 dB with a bandwidth of 3.2 MHz at N = 12, while the main loop alone gives 1.74 MHz and 1.65 dB (model bench by hand, parameters from the block benches at tt, small-signal 3.22 MHz and 1.73 MHz). With the shares the revision aims for (r_D 0.9, r_I 0.025, K_t 6 MHz/ns at N = 12, the tt filter) the small-signal form gives, at the code nearest a 1 MHz crossover (code 5, k_s r_D about 0.65), no peak and a bandwidth of 0.56 MHz, against 1.69 MHz for the main loop. Code 4 gives 1.09 MHz and code 6 gives 0.32 MHz, because the proportional terms cancel more completely as k_s r_D approaches 1. The model bench prints both figures, `bandwidth_nN_mhz` from the whole reference and `main_loop_bandwidth_nN_mhz` from the rising edge alone, plus the small-signal value of each. The jitter budget should refer the reference's own noise through (L − G)/(1 + L) too. A fix changes the architecture, so it is listed for a review of the loop rather than mended in the model.

## On the revised blocks

At tt the controller trims code 5, so k_s r_D is 0.67 (pulse generator gain 1.00, r_D 0.89). Writing P = k_s (r_I/(sT) + r_D), the whole-reference transfer is L/(1 + L) times (1 - 1/P). Below the zero (about 0.2 MHz) that factor is near 1, but above it P is nearly k_s r_D and the factor falls to |1 - 1/0.67| = 0.5. The response therefore drops to -6 dB just where the main loop's response is still flat, and the bandwidth lands at 0.51 MHz (N = 6) and 0.50 MHz (N = 12) with no peak, against 1.35 and 1.32 MHz for the main loop alone (model bench by hand, tt parameters). The same holds at every corner and every code we have. On the present blocks the small-signal L(s) gives no gain code that meets 1 to 3 MHz with at most 2 dB at any corner. A low code raises the factor above 1 and peaks (code 3 at tt gives 1.12 MHz with 3.5 dB), and a high code lowers it (code 7 gives 0.36 MHz). The closest is code 3 at fast with 1.27 to 1.28 MHz and 2.03 to 2.04 dB, where the model transient gives 2.91 dB at N = 6.

Note that at k_s r_D = 1/2 exactly, 1 - 1/P = (ω_z - s)/(ω_z + s), an all-pass, so the whole-reference magnitude equals the main loop's. Inside this architecture only a narrow window around that setting meets the rows. As a check, the tt parameters with r_I and r_D scaled by 0.75 (so code 5 gives k_s r_D = 0.50) and K_t scaled by 1.33 (same crossover, 0.90 MHz) give 1.24 MHz with 1.05 dB at N = 6 and 1.22 MHz with 1.07 dB at N = 12 on the whole reference, against 1.35 and 1.32 MHz for the main loop (model transient at tt with those parameters). With the crossover held at 1.0 MHz the small-signal form meets both rows for k_s r_D from about 0.49 to 0.56 at every corner's filter and shares.

To meet the rows on transistors the loop would need three things. First, k_s r_D must land within about ±8 % of 0.5 after trim, which a 3-bit code in steps of 20 to 25 % cannot do by itself, so r_D must be set so that one code hits it, or a finer code is needed. Second, K_t must then give the crossover, so K_t at N = 12 must be near 2π f_c N f_ref/(k_s r_D) = 7.5 MHz/ns at f_c = 1 MHz (3.8 MHz/ns at N = 6), which is 1.5 times tt's 5.0, 2.5 times slow's 3.05 and 1.2 times fast's 6.2, and held within about ±10 % over the corners, or trimmed with its own code. Third, the jitter budget must accept an in-band factor 1/(k_s r_D) of 2 for noise that enters at PFD2, against 1.5 at tt now. Because the gain trim counts cycles of the main loop's step response, it sets the crossover and not k_s r_D, so the controller would also need a trim aimed at k_s r_D.
