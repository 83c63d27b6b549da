# ctrl: wake correction slower than 3 µs for a 0.1 % ring step

After a ring step of 0.1 % in standby (about two degrees), the stand-in loop takes 3.9 µs to come within 100 ps of lock, against 0.6 µs without the step. Around the model with its example parameter file it takes 3.6 µs for +0.1 % and 6.2 µs for -0.1 %, against 0.8 µs without the step. The logic sees only the sign of the error (`lead`) and whether it is over 0.5 ns (`wide`), so the correction moves the trim by an eighth of a fine step for each cycle with `wide` set, and it waits for the end of the 1 µs gear so that a main-ring pull-in is not taken for a trim error. Starting it at once gave 3.3 to 3.5 µs here but left static errors after main-ring drift. The static error answers a trim change only after about 40 cycles, and larger steps overshoot and never settle (a quarter step left the loop outside 100 ps after 20 µs). After the boost, the trim stays in its fast gear for 1024 cycles, which removes the 0.1 ns or so that the boost leaves. Meeting 3 µs needs the size of the error, for example a count of the `wide` pulse widths in a small time-to-digital converter beside the PFD, which the core does not have.
