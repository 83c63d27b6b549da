# ctrl: first main pulse of a hop set by the main ring's phase

Around the model with the block parameters of tt, slow and fast, hops broke the bench's 3 ns limit on the first main pulse (6 to 7 at tt with -3.15 ns, 12 to 6 and 6 to 7 at slow with -3.44 and -3.29 ns, 12 to 6 at fast with -3.08 ns). A hop left the main ring running through its restart, so the divider was released at an arbitrary phase of it. The first divider edge then came anywhere from N - 1 to N output periods after the release, and the first pulse took any value from the reference buffer's delay up to one output period more (3.3 ns at N = 6). Across the seven hops it ranged from -0.65 to -3.44 ns. The example parameter file passed only because its phases happened to fall well.

Every restart now stops the main ring in its first cycle and starts it together with the integrating ring and the divider, as a wake already did. The first edge then comes half an output period early, and the first pulses lie between -0.96 ns (11 to 12) and -1.94 ns (6 to 7) at all three corners. The ring must not be stopped any earlier in the hop, because the divider takes a new ratio only on a clock edge. Stopped in the hop's first cycle, it ran its first count on the old ratio. At 6 to 7 that gave -4.7 ns. At 12 to 6 the first divider edge came about 18 ns late, which the bench's phase error wraps to -2.1 ns, so the check did not catch it.
