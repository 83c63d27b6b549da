# pulse_gen: a short train for the parameters

The parameter runs of the model and loop benches took the generator's gain and offset from the full pulse_gen bench at every code, 884 s of CPU at tt (pulse_gen bench by hand, all eight codes). `scripts/pulse_gen.py --short` runs `benches/pulse_gen_short.sp` instead, one transient that steps the width code through 0 to 7. Each code gets a 1 ns settling input and four measured inputs from 0.2 ns up to an output of about 5 ns at tt, and one 3 ns input at the end gives the window. It prints only `codeC_ks_up`, `codeC_ks_dn`, their offsets and `end_max_ns`, and took 153 s of CPU at tt.

The first cut had no settling input. Its first output after power-up came out 1.5 ns long, and every output after a code step 0.1 to 0.2 ns long, so code 0 read k_s 2.16 and code 7 an offset 172 ps high. With a settling input at each code the gains agree with the full bench within 2 %, but the offsets still read 41 to 56 ps high.

| code | k_s full | k_s short | offset full (ps) | offset short (ps) |
|---|---|---|---|---|
| 0 | 3.877 | 3.804 | 343 | 399 |
| 1 | 4.340 | 4.288 | 384 | 439 |
| 2 | 4.858 | 4.822 | 422 | 470 |
| 3 | 5.454 | 5.412 | 448 | 499 |
| 4 | 6.141 | 6.115 | 482 | 530 |
| 5 | 6.950 | 6.925 | 513 | 567 |
| 6 | 7.860 | 7.835 | 547 | 610 |
| 7 | 8.822 | 8.854 | 598 | 648 |

The table gives the su channel; sd differs by under 2 ps. Both columns are pulse_gen bench runs by hand at tt (schematic). The latest end is 6.304 ns in the full bench and 6.306 ns in the short one.

The offsets differ because a short output depends on the outputs before it. A 0.2 ns input at code 0 gave 1.142 ns two slots after a 1 ns input in the full train and 1.196 ns one slot after it in the short train, while the 1 ns input gave 4.219 and 4.220 ns. A reset-width settling input in place of the 1 ns one gave the same offsets within 15 ps. This is not mended. In lock the generator sees reset-width pulses every cycle, and neither train reproduces that history, so which offset the model should take is open.

The inputs of the short train now come 19 ns apart instead of 20 ns, to save CPU in the block parameters. That moves the short train's offsets by up to 4.5 ps at tt, 10 ps at slow and 3.9 ps at fast, and its gains by under 0.1 % (`params-cpu.md`). Closer inputs move the high codes further. At 18 ns code 7 moved by 19 ps at slow, and at tt by 25 ps at 15 ns and 54 ps at 10 ns.
