# Model bench: gain trim counts masked by the static error

On the tt parameters the model bench's gain trim counts at codes 5 to 7 never changed sign after the step back down (model bench by hand at tt). Before the step the phase error sat at -30 ps. The loop's step response overshoots by only about 7 % of the 0.23 ns step (16 ps) with the zero at a quarter of the crossover, so a static error of that size keeps `lead` on one side.

The controller trims only after its integrator tracker has converged, which leaves no static error. The bench now offsets the model's ring by secant steps until the error before the step is under 3 ps, then counts. The counts at N = 12 came out 15.5, 13.5, 12.5, 11.5, 10.5, 9.5, 8.5 and 7.5, falling with every code, and the target for a 1.4 MHz crossover rose from about 10.6 to 11.65 counts.

The stand-in of the logic bench gives about 11.0 counts at 1.4 MHz. With the controller's target at 11.84 (the model's) the stand-in picked code 2 at N = 12 and its 2 % relock reached 8.09 ns of PFD2 against 8 ns, so the target is 11.0 and 10.9 counts at N = 6 and 12 (`GAIN_SUM_N6` 88, `GAIN_SUM_N12` 87), within a code of both.
