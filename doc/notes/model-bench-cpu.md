# model: where the model bench's CPU goes

The model bench must stay under 15 minutes of CPU a corner, block runs included. On the example parameter file (`--from`, `--no-ctrl`, by hand) the model itself took 78 s: 16 s for the bandwidth sweeps, 7 s for the gain trim counts of every code, 15 s for the 48 R4-6 cases, 20 s for the wakes and the 42 hops, 5 s for the other cases and 16 s for the Icarus and Verilator agreement. Each Icarus run of 4 µs costs about 0.15 s, so the model runs are not where the time goes.

The block runs are. By hand at tt on the present netlist, the trim fit with the ring's first edge took 153 s and the line bench 91 s. The pulse generator bench took about 170 s of CPU for one code, and the parameters now need all eight codes, which is some 23 minutes in two halves that run side by side. That alone is over the budget. The pulse generator's figures for the parameters need only the width gain and offset of each channel and the latest end, so a shorter run for every code (for example three input widths and one long pulse, or all codes stepped within one transient) is what brings the bench back under 15 minutes. The jitter estimate was not timed here.
