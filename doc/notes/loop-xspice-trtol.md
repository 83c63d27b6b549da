# XSPICE bridges halve the loop's time step

The first closed-loop runs took about 58k time points per simulated microsecond, far more than the 50 ps step limit asks for. ngspice lowers trtol from 7 to 1 for the whole circuit as soon as any XSPICE 'A' device is present, and the loop has the d_cosim logic and its bridges. The bridges only carry logic levels, so we set the control variable `xtrtol=7` in the loop deck, which keeps the default truncation-error control. Together with a 50 ps step limit (400 steps per integrating-ring cycle, the same as the trim fit) this cut the time points per microsecond from 58k to 29k.
