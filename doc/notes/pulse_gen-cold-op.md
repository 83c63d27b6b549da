# pulse_gen: no operating point at ss and -40 C in the vcdl deck

At ss, 1.14 V and -40 C the vcdl testbench stopped at its initial operating point ("timestep too small", gmin and source stepping failing, every node NaN). The same deck converged with the pulse generator left out and its outputs tied low, and the int_ring deck alone converges there, so the generator is the part that leaves the matrix singular at that crossing. `rshunt=1e12`, more gmin and source steps, and a nodeset of the bias and ring from the int_ring deck did not help. `rshunt=1e10` did, and the crossing runs of the line use it. The pulse_gen bench has used `rshunt=1e9` for the same reason.

The osc deck at the same crossing failed its operating point in 2 of 16 band runs and converges with `rshunt=1e12`, which moved band 1 by 0.2 % (633.1 to 631.9 MHz). The buffer deck was run there with the same option.
