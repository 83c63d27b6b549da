# ctrl: centering fast gear swung across a narrow wide2 window

The centering tracker's fast gear steps the DAC by 16 LSB (0.25 %) a cycle while `wide2` is set, and ends once `wide2` has stayed clear for 16 cycles. In its first form the step was fixed. Around the model on the example parameter file, which still has PFD2's `wide2` at 0.5 ns and K_t near 1 %/ns, the loop never converged at N = 6 and calibration stopped with `band_failed` after 128 windows (controller bench around the model, Icarus, by hand). A 0.5 ns window is about 0.5 % of frequency there, and the two filter updates between a DAC step and the next `lead2` let 16 LSB steps overshoot it on every reversal, so `wide2` never stayed clear and the gear never ended.

The step now halves at every reversal of `lead2` from the second one on, down to a quarter (4 LSB). The first reversal is the normal end of a pull-in, and halving there had cost the relock. On the stand-in in the time-amplifier regime (`wide2` at 5 ns), halving from the first reversal raised PFD2's peak in the relock with the main ring 2 % fast from 7.68 to 8.08 ns, over the 8 ns limit. With the first overshoot at full step it is 7.68 ns again, and the relock with the main ring 2 % slow settles in 1.44 µs instead of 2.06 µs (controller bench on the stand-in, Icarus, by hand). Each new arming restores the full step.

With `wide2` at 5 ns the gear now steps a fixed 4 LSB (0.0625 %) a cycle, and the halving is gone. At 16 LSB it wound up against the model by several times the restart error (see the note on PFD2's side).

## Halving again, kept until the restart

Once the gain trim calibrated at the slow corner, the fixed 4 LSB gear failed the controller's own wakes and hops there. The gear keeps stepping until the main loop has unwound the phase it gathered during the pull-in, so the first pass overshoots by 30 to 60 LSB. After the gear ends, `hold` arms it again at the next excursion with the full step, and the centering code swung for microseconds (1,133 to 1,277, 1,185 and 1,220 LSB in an R4-6 case at tt). At slow both wakes never settled and 23 of 42 hops exceeded 5 µs (model bench's controller run, slow parameter file, by hand).

The step now halves at every reversal of the gear, from the first one, down to half an LSB. The halving is kept when `hold` arms the gear again and only a disarm (a restart) restores the full step. At slow the wakes then settle in 3.16 and 3.84 µs and the worst hop in 1.02 µs. We also tried a fixed step of 2, 3 and 6 LSB and a quarter step on each reversal, which gave wakes of 2.42 and 5.56 µs, 3.22 and 4.68 µs, 5.76 µs and never, and 3.36 and 5.0 µs, so 4 LSB with halving stays.
