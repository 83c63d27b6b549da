# ctrl: gain trim stopped at the end of the code at slow

At the slow corner the gain trim set `gain_failed` at N = 7, after N = 6 had trimmed to code 6, so calibration stopped and the model bench gave no relock or hop figure there. The loop gain at slow is about 30 % under tt's (the pulse generator's k_s is 19 % lower), every count lies 3 to 5 cycles above tt's, and the controller's fixed target of 11.25 and 11.0 cycles sits at code 6 to 7. The walk failed whenever it reached code 7 without crossing the target by less than one count.

The walk's log (model bench's controller run, slow parameter file, Verilator, by hand) showed a second cause. The sums were 108, 96, 95 and 103 at codes 4 to 7 for N = 7, so the count rose from code 6 to code 7. A new code moves the pulse generator's offsets and with them the static error, and the integrator trim's slow gear needs tens of microseconds to remove it. A static error of the step's own sign delays the first sign change of `lead`, and 256 cycles of settling were not enough. The model bench's own counts, taken after nulling the static error, fall from 12 to 11 cycles over the same codes.

Two changes fixed it. The integrator trim now runs in its fast gear for 1024 cycles before each code is counted (`GAIN_RETUNE`), and the sums at N = 7 became 108, 98 and 89 at codes 4 to 6. The walk also always starts at code 4 and clamps at either end of the code instead of failing, reporting `gain_end` in `STATUS`. It still sets `gain_failed` when the counts make no sense, that is when the sum moves against the walk by more than 8 between two codes or when the end code's sum lies within 8 of code 4's. Starting at code 4 keeps at least three codes between the first count and an end code, so that check always has a span to judge.

After the fix every ratio at slow trims to code 6 with no flag set, and the model bench's controller run gives a relock of 3.16 µs (main ring 2 % fast) and 3.84 µs (2 % slow) and a worst hop of 1.02 µs (model bench by hand on the slow parameter file, without jitter). The controller bench on the stand-in has a case for each end: with k_s scaled by 0.45 every ratio clamps at code 7, with k_s scaled by 1.8 every ratio clamps at code 0, and both set `gain_end` and lock.
