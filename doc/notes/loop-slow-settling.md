# Transistor loop settles slowly and sits 0.7 ns off

With every block on transistors the loop pulls in from its start (0.9 ns of phase error) in about 1 µs, but then swings slowly (a period of about 2.5 µs) around a static error of about 0.7 ns, and is still moving by ±0.33 ns in the last microsecond of the 4 µs run. The same deck with behavioural pulse generator, PFDs, V-to-I and main ring settled within 100 ps by 1.1 µs. Measured in the loop, the proportional share (line delay against phase error, -0.26) and the integral share (ring period against phase error, -0.010 per cycle) are close to the bring-up run, so the cause is in the blocks that were swapped last. A run with every block on transistors except the pulse generator, which was its behavioural stand-in, settled within 100 ps by 1.1 µs and held within about 10 ps of a 10 ps static error to the end of a 2.6 µs run (loop bench by hand at tt, `--standin pulse_gen`, 1,622 s of CPU). The transistor pulse generator is therefore the cause. Its ramp remembers long pulses for several hundred nanoseconds, and its `su` driver sags under the delay line's 60 µA steering leg, so the common 1.3 ns offset on both channels no longer cancels in the integrating ring and the line. The fix belongs in the pulse generator: a bias that does not move with the ramp current, a stronger `su` and `sd` driver, and a smaller common offset.
