# Transistor loop settles slowly and sits 0.7 ns off

With every block on transistors the loop pulls in from the 2 ns start in about 1 µs, but then swings slowly (a period of about 2.5 µs) around a static error of about 0.7 ns, and is still moving by ±0.33 ns in the last microsecond of the 4 µs run. The same deck with behavioural pulse generator, PFDs, V-to-I and main ring settled within 100 ps by 1.1 µs. Measured in the loop, the proportional share (line delay against phase error, -0.26) and the integral share (ring period against phase error, -0.010 per cycle) are close to the bring-up run, so the cause is in the blocks that were swapped last. Two suspects remain and neither is confirmed: the ramp pulse generator remembers long pulses for several hundred nanoseconds, and its `su` driver sags under the delay line's 60 µA steering leg, so the common 1.3 ns offset on both channels no longer cancels in the integrating ring and line. The next runs swap the pulse generator back to its stand-in, and fit the integrator trim with the PFD's reset pulses present.
