# Lock run: presets measured at another time step

The first lock run of the revised loop at tt (by hand, schematic, 100 ps largest step, presets from the integrator fit at 50 ps and the centering search on the osc deck at 50 points a cycle) did not lock. In the window before the frequency step the output ran at 599.11 MHz and the phase error sat 3.18 ns from zero with 614 ps of swing.

Two presets were off by more than the new loop can hold. The integrating ring runs about 0.3 % slower at 200 steps a cycle than at 400 (trim 83 and fine 12.9 against trim 82 and fine 11.5 for 50 MHz), and the main ring runs 0.73 % slower at a 100 ps step than at the osc bench's 50 points a cycle (595.6 against 600.0 MHz at band 4 and centering code 1132, osc deck by hand). With a fine span of only ±1.2 %, the main ring's offset alone holds PFD2 near 4 ns, where its ripple touches the 5.2 ns `wide2` threshold and the anti-windup stops the ring.

We now measure every preset at the lock run's own step. The trim fit runs at 200 steps a ring cycle (`trim_fit.STEPS`), and the band search, K_t and centering search run the osc deck with `tstep_max` set to the run's step. The loop bench also runs the lock-state preset once at half the step and prints the difference (`preset_step_check_ppm`), and it prints the main ring's offset between the two steps (`main_step_offset_ppm`), which the model beside the run takes as `main_offset_ppm`. A run at 50 ps would need about 1.5 times the CPU.

In the clean-clone CI run with these presets the loop still did not lock at tt or slow. At 100 ps steps the main ring's K_t reads 0.64 MHz/ns at tt against 1.0 at the osc bench's step, so the gain trim wanted code 6.8 and the phase step settled only at 0.98 us, and after the frequency step the phase error alternated between 0.1 and 0.45 ns every other cycle with PFD2 near its wide threshold (loop bench, CI run, schematic). The 100 ps step is too coarse for the main ring at 600 MHz (17 points a cycle). The next try is the lock run at 50 ps with its presets at 50 ps, at about 1.5 times the CPU.

The lock run is now back at 50 ps with every preset at 50 ps (`trim_fit.STEPS` 400). The osc deck at band 4 and tt (by hand, schematic, K_t from ±50 mV at the V-to-I) gives K_t of 0.99 MHz/ns at its own 50 points a cycle, 0.95 at 35 ps, 0.98 at 50 ps, 1.03 at 60 ps, 0.77 at 70 ps and 0.64 at 100 ps, so 60 ps is the coarsest step that keeps the ring's gain. To pay for the finer step, the ring starts 200 ns into the run instead of 400 ns (the codes are loaded on the first reference edge, and a start 125 ns after the load shortens the integrating ring's first period by only 0.2 %), the lock window is 0.3 µs long and ends at the frequency step 0.8 µs after the start, and the run ends 1.2 µs after the start. The lock-state preset runs count 16 cycles and the step check runs the quiet ring at the step and at half of it.
