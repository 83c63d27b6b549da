# Line steering read zero at fast and slow

At the fast and slow corners the vcdl testbench gave r_D near zero. The bench places its pulses from `expect`, which defaults to 20 ns, and at 58.6 MHz the edge had already left the line when its pulse came. The bench must be run with `expect` set to the measured ring period at the same corner and trim.
The bench now checks that the middle of each steering pulse falls between 0.3 and 0.7 of the line delay after its edge entered, and fails otherwise.
