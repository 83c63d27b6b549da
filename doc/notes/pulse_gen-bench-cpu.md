# pulse_gen: the bench cost 4.7 minutes a code

With the whole integrating ring and delay line hung on su and sd, one code of the 440 ns train took 280 s of CPU at tt with 10 ps steps, so the eight codes would have taken 37 minutes. The ring does not run in this bench, and su and sd see only the ring's two su legs, its sd inverter and the line's steering gates. The bench now carries exactly those devices, with the ring's stage bias as a pair of its own diodes at 95 µA (pb 0.62 V and nb 0.41 V, as the full ring gives at tt).

At 20 ps steps the trapezoidal rule rang on the input nodes and wrote repeated time points at a breakpoint, which the waveform reader rejects, and one run stopped with a time step too small. Gear integration at 20 ps steps runs cleanly, in 45 to 75 s a code at tt depending on the load of the machine (pulse_gen bench by hand).
