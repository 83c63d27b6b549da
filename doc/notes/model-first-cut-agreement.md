# model: no agreement with the first-cut transistor loop

We compared the model with a transistor lock run at tt (first-cut blocks, N = 12, band 4, code 5, trim 114 and 16 with its fraction, main PFD released 1.5 periods after the ring start and a 2.0 ns first error). The model took its parameters from the block benches at tt and started from the same presets and first error. The two phase-error sequences differ by 94 % (`model.phase_step_agreement`, limit 20 %). The transistor loop undershoots to −1.5 ns by 0.4 µs, swings back to +1.5 ns and settles by 1.76 µs at a static error of 1.34 ns. The model undershoots to −0.5 ns and settles by 0.86 µs at −16 ps.

The model uses the shares that the first-cut line and ring benches measured with ideal 200 Ω drivers and a pulse generator without memory, while in the loop the first-cut pulse generator remembers long pulses and its drivers sag under the steering legs. Those are the faults R3-5 and R3-6, and the earlier run with the pulse generator's behavioural stand-in, which settled by 1.1 µs to about 10 ps, points the same way. We expect the comparison to mean something only once the mended pulse generator and the shares measured through it are in, and it should be repeated then.
