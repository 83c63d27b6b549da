# ctrl: wake boost took a slow main ring's pull-in for a trim error

With block parameters measured before the last line and V-to-I revisions (line shares of 0.83 up and 0.95 down at tt), the controller bench around the model missed 3 µs on the wake after the main ring was set 2 % slow in standby. It took 7.0 µs at tt, and at fast it had not settled by the end of its 8 µs window. At the end of the gear the pull-in still held the main error at -1.3 ns. The error was falling on its own, but the boost took it for a trim error and moved the integrator trim down by about five fine steps in 40 cycles, then up by two when the error swung over. The fast trim gear then needed several microseconds to return the remaining two and a half steps. The ring's trim had not changed. PFD2 carried the 3.4 ns that the slow main ring needed, so `wide2` stayed set throughout. When it is the ring that has drifted, the main ring keeps its frequency and PFD2 stays within 0.5 ns, so only the main PFD is wide.

The boost now holds off while `wide2` is set. A main ring drift of the size that a standby of a degree or two gives (about 0.1 %, or 0.1 ns at PFD2) still leaves the boost free to act. With the same parameters the wake with the slow main ring now settles in 2.5 µs at tt and 2.0 µs at fast, and the ring-step wakes are unchanged (2.8 to 3.2 µs). With the revised core's parameters this wake passed before the change and gives the same figures after it (1.8, 1.9 and 1.6 µs at tt, slow and fast).
