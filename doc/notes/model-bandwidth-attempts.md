# Bandwidth and peaking on the whole reference: three attempts

The bandwidth and peaking rows are measured by phase-modulating the whole reference in the model, so they include the path through PFD2 (design review B-1). Each attempt below ran the model bench by hand with parameters from the block benches at the corner, and the controller's gain trim chose the code.

| attempt | blocks | k_s r_D after trim (tt / slow / fast) | bandwidth N = 6 (tt / slow / fast) | peaking N = 6 (tt / slow / fast) |
|---|---|---|---|---|
| 1 | first cut (shares 0.40/0.28, K_t spread 2.16) | about 0.34 at tt | 3.30 / 1.92 / 4.88 MHz | 7.1 / 9.0 / 11.3 dB |
| 2 | revised core before the V-to-I and line fixes | 0.67 at tt, slow clamped at code 7 | 0.51 / 0.42 / 1.39 MHz | 0 / 0 / 2.91 dB |
| 3 | revised core as signed off | 0.60 / 0.65 / 0.47 | 0.92 / 0.79 / 1.63 MHz | 0.13 / 0 / 2.65 dB |

The response is L/(1 + L) times (1 - 1/P) with P = k_s (r_I/(sT) + r_D), and above the zero the factor tends to |1 - 1/(k_s r_D)|. Both rows hold only for k_s r_D of about 0.5 to 0.63 at a 1 MHz crossover, and the reader of the proposed fix showed that aiming at 0.5 leaves a third of the corners of a ±10 % spread outside (P-1). The best figures so far are 0.92 MHz with 0.13 dB at tt and 1.63 MHz with 2.65 dB at fast. The next step is the one P-1 gives: aim at k_s r_D of about 0.56 with a fourth gain bit, K_t/f_out held within ±5 % and ties of the gain trim broken toward the higher code. That changes the controller's register map and the pulse generator's ports, so it needs its own review before it is built.
