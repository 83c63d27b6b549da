# Transistor pulse generator slows the loop and sets a large static error

The first full transistor run at tt, with the first 148-device PFD and an intermediate pulse generator, pulled in within 1 µs but then swung slowly (a period of about 2.5 µs) around a 0.7 ns static error and was still moving by ±0.33 ns in the last microsecond. With the final PFD and pulse generator the CI run locks at tt and fast (36 and 23 ps of swing) but ends with 1.41 ns and 0.76 ns of static error, and at slow it still swings by 243 ps.

The same deck with every block on transistors except the pulse generator, which was its behavioural stand-in, settled within 100 ps by 1.1 µs and held about 10 ps of static error to the end of a 2.6 µs run (loop bench by hand at tt, `--standin pulse_gen`, 1,622 s of CPU). Measured in the loop, the proportional share (line delay against phase error, -0.26) and the integral share (ring period against phase error, -0.010 per cycle) are close to the bring-up run. So the pulse generator is the cause. Its ramp remembers long pulses for several hundred nanoseconds, and its `su` driver sags under the delay line's 60 µA steering leg, so the common 1.3 ns offset on both channels no longer cancels in the integrating ring and the line. The fix belongs in that block: a bias that does not move with the ramp current, a stronger `su` and `sd` driver, and a smaller common offset.
