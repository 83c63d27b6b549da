# ctrl: calibration lost the loop at a band half a step away

Around the model on the example parameter file, calibration stopped at N = 9 with `band_failed` (STATUS = 4). N = 6 to 8 had stored their codes, and N = 9 to 12 kept the reset values (band 8, centering code 1024). The band search at N = 9 picked band 9, whose mid-range frequency of 465.5 MHz is 3.4 % above 450 MHz. That is a count error of 9 in 256, inside the band tolerance of 20, so the loop was closed without a centering search.

With K_t/f_out at 0.18 %/ns the fine span is only ±1.2 %, so the loop could not hold 3.4 %. PFD2 ran past half a reference period. From there the sampled `lead2` reads the wrong side while the tri-state detector still drives the right one, and the centering fast gear, stepping 16 LSB a cycle on `lead2`, moved the code up by 400 to 750 LSB instead of down by 210. The V-to-I inputs went above 0.6 V and the convergence check failed for 128 windows (model bench, controller run under Verilator, example file, by hand).

The band search now hands over to the centering search whenever its best count misses by more than 2 in 256 (0.8 %, `CENTER_FROM`), because that is all the fine span takes at K_t −20 %. The centering search counts with PFD2 in reset, like the band search, and takes about 70 µs a ratio. On the same run every ratio now calibrates with STATUS = 1 and locks:

| N | band | centering code | gain code |
|---|---|---|---|
| 6 | 15 | 1025 | 3 |
| 7 | 13 | 1074 | 3 |
| 8 | 11 | 991 | 3 |
| 9 | 9 | 810 | 3 |
| 10 | 8 | 1012 | 3 |
| 11 | 7 | 1155 | 3 |
| 12 | 6 | 1245 | 3 |

The wrong side of `lead2` past half a period also broke the relocks after calibration. That part is in the note on PFD2's side.
