# Bandwidth and peaking on the whole reference: four attempts

The bandwidth and peaking rows are measured by phase-modulating the whole reference in the model, so they include the path through PFD2 (design review B-1). Each attempt below ran the model bench by hand with parameters from the block benches at the corner. In the first three the controller's gain trim chose the code. In the fourth a 4-bit code was emulated by scaling pgen_gain in the parameter file, and the code was the one whose k_s r_D is nearest 0.56 (doc/notes/model-bandwidth-gain-bit.md).

| attempt | blocks | k_s r_D after trim (tt / slow / fast) | bandwidth N = 6 (tt / slow / fast) | peaking N = 6 (tt / slow / fast) |
|---|---|---|---|---|
| 1 | first cut (shares 0.40/0.28, K_t spread 2.16) | about 0.34 at tt | 3.30 / 1.92 / 4.88 MHz | 7.1 / 9.0 / 11.3 dB |
| 2 | revised core before the V-to-I and line fixes | 0.67 at tt, slow clamped at code 7 | 0.51 / 0.42 / 1.39 MHz | 0 / 0 / 2.91 dB |
| 3 | revised core as signed off | 0.60 / 0.65 / 0.47 | 0.92 / 0.79 / 1.63 MHz | 0.13 / 0 / 2.65 dB |
| 4 | as 3, fourth gain bit, trim aimed at k_s r_D = 0.56 (codes 8 / 10 / 8) | 0.54 / 0.56 / 0.54 | 1.17 / 0.96 / 1.41 MHz | 0.92 / 0.63 / 1.08 dB |

The response is L/(1 + L) times (1 - 1/P) with P = k_s (r_I/(sT) + r_D), and above the zero the factor tends to |1 - 1/(k_s r_D)|. The fourth attempt puts k_s r_D where it should be at every corner and meets both rows at tt and fast (1.15 MHz with 0.98 dB and 1.39 MHz with 1.10 dB at N = 12). Slow still misses the bandwidth by 0.06 MHz, because its K_t/f_out of 0.92 %/ns gives a crossover of 0.85 MHz. In the model the window at K_t/f_out of 1.12 to 1.24 %/ns is k_s r_D from 0.52 to 0.58, only about one code step wide. The next step is therefore an aim of 0.55 rather than 0.56, K_t/f_out held at 1.18 ± 5 %, and a trim that compares PFD2's first pulse after a divider step with the main PFD's, since no count of the step response can tell k_s r_D from K_t. That changes the controller's register map, the pulse generator's ports and the V-to-I, so it needs its own review before it is built.
