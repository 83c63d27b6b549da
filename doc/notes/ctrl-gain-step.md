# ctrl: gain trim with the divider's switched delay

The gain trim used to hold the divider at N + 1 or N - 1 for one count. That step is 1.67 to 3.33 ns, outside the linear range of the time-amplifier loop (about 1 ns at code 3), so its counts hardly depended on the code. The trim now toggles the divider's `step` input (about 0.25 ns), raised on even steps and lowered on odd ones, and changes it on the reference's falling edge like the ratio, half a period away from the divider edges. The centering code is held through the trim.

On the stand-in (k_s 3.5 to 9 over the code, r_D 0.9, r_I 0.04, K_t/f_out 0.18 %/ns, two 13.5 MHz filter poles) the mean count falls by about 1.2 cycles a code, and the counts are flat in the ratio. The crossover from the stand-in's own per-period equations is 1.32 and 1.51 MHz at codes 3 and 4 for N = 6, with counts of 11.38 and 10.00, and 1.30 and 1.45 MHz at codes 2 and 3 for N = 12, with counts of 11.88 and 10.62 (controller bench on the stand-in, Icarus, by hand). The default targets are therefore sums of 87 at N = 6 and 88 at N = 12 (10.9 and 11.0 cycles). At K_t -20 % and +20 % every ratio lands on the code nearest 1.4 MHz or on its neighbour.

The example parameter file of the model is still in the old regime (k_s of (code + 1)/8, K_t near 1 %/ns), where even code 7 gives a count of 11.0 at N = 6. With the default targets the walk ran past code 7 and set `gain_failed`. The controller bench around the model therefore runs with a target of 12.5 cycles (sum 100), which that file reaches at code 5 or 6 and the time-amplifier loop at code 1 or 2. The model bench itself uses the defaults.

The example parameter file is now in the time-amplifier regime, and the controller bench around the model runs the default targets, which are now sums of 85 (see the note on the gain trim count of the model).
