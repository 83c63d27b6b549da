# divider: no operating point at ss and -40 C

Both testbenches stopped at the initial operating point when run at ss, 1.14 V and -40 C, with "timestep too small" and gmin and source stepping failing. The TSPC stages, the ratio latches and the buffer's pulse gates of the first cut left stack nodes between two off transistors, and at that corner their leakage is so small that the matrix is singular, because the PSP models add no gmin of their own. Both benches set `rshunt=1e12`, which changed no result at tt. The reduced divider and buffer converge at ss and -40 C without the option, but the benches keep it, and a loop deck at a cold corner may still need it for other blocks.
