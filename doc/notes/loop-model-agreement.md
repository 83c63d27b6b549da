# Model beside the lock run: agreement on the steps

With the loop locked at every corner (loop bench by hand, schematic, 50 ps step), the model beside the run still misses both agreement rows:

| corner | phase step | frequency step | transistor's frequency-step peak and shift |
|---|---|---|---|
| tt | 44.2 % | 10.8 % | 185 ps, +178 ps |
| slow | 58.0 % | 316 % | 75 ps, +35 ps |
| fast | 72.8 % | 124 % | 226 ps, +168 ps |

At tt the phase errors of both runs, edge by edge, show where the phase step parts. The transistor loop holds its first error near 0.52 ns for three reference edges, while the model has already fallen to 0.34 ns at the second. The transistor loop then falls faster and undershoots to -330 ps at 0.26 µs against the model's -158 ps, and both meet again from about 0.5 µs on. In those first cycles PFD2 already sits at -4.1 to -4.2 ns (delayed edge against the reference's falling edge, from the run's wave), which at K_t/f_out of 0.16 %/ns should move the error by about 130 ps a cycle, yet the error stays put for about 60 ns. So the main ring answers its first PFD2 pulses later than the model's filter and latency say, and the model does not carry whatever holds it back (the V-to-I's start from an idle PFD2, or the pulse generator's first outputs, `pulse_gen_offsets` in `signoff/pending`).

At slow the frequency step moves the transistor's static error by only 35 ps, so the rms comparison divides by a small excursion and any offset of the model's static error weighs heavily. At fast the centering correction left the settled ring 2,406 ppm below N f_ref. The osc deck by hand at fast, band 6, 20 cycles from 150 ns gives 598.48 MHz at both code 965 and code 973 but 602.71 MHz at code 990, so the settled ring does not follow the DAC's mean slope over those codes, while the four-cycle search had read 595.1 MHz at 964 and 600.1 MHz at 965. PFD2 therefore works about 1.2 ns from zero, and the model takes the whole difference as an offset of its own band figure (-4,967 ppm) rather than as PFD2's operating point. The next steps are a second correction of the centering code, finding what delays the main ring's first answer, and a frequency step large enough at slow.

## After the shunt and the centering were mended

The loop bench by hand on the commit that took the lock deck's shunt to 100 TΩ and the centering to settled runs:

| corner | phase step | frequency step | transistor's frequency-step peak and shift |
|---|---|---|---|
| tt | 44.4 % | 13.9 % | 183 ps, +178 ps |
| slow | 55.1 % | 230 % | 124 ps, +84 ps |
| fast | 24.6 % | 46.9 % | 302 ps, +296 ps (not locked) |

What delays the main ring's first answer is now found: a step of one V-to-I input moves the pair's common level, which kicks the stage's own mirror gate line through its tails, so the ring first slows and then settles with about 22 ns (`v2i-common-kick.md`). A model of the kick fitted to the tt lock run brings the phase step to 14.5 % and the frequency step to 51 % there, but fitted to a block deck it gives 34 %, so the model was not changed and both rows stay listed. The frequency step at tt moved from 75 % to 13.9 % between runs that differ only in the start of the loop, so that figure is not a firm measure of the model either.
