# divider: no operating point at ss and -40 C

Both testbenches stopped at the initial operating point when run at ss, 1.14 V and -40 C, with "timestep too small" and gmin and source stepping failing. The TSPC stages, the ratio latches and the buffer's pulse gates leave stack nodes between two off transistors, and at that corner their leakage is so small that the matrix is singular, because the PSP models add no gmin of their own. The spec corners (including ff at -40 C) converged without help. Both benches now set `rshunt=1e12`, which changed no result at tt, and the divider counts 12 and the buffer gives 49.6 % at ss and -40 C. A loop deck that includes these cells at a cold slow corner will need the same option.
