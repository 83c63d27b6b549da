# Lock at fast with the band one step off does not settle in 4 µs

The loop bench takes `--band-offset K` to run the lock with the band K steps away from the one whose mid-range is nearest N·f_ref, so that the reference spur can be recorded where the control must hold a large PFD2 offset. We ran it by hand at fast with K = 1 (band 7 in place of 6, centering code left at mid-scale, gain code 3). The filtered control settled about 105 mV off centre, roughly 1.8 ns of PFD2 offset. The phase error was still 3.1 ns at 1 µs and swung from -455 ps at 2.5 µs to 143 ps at 3.5 µs, so the run ended unlocked (258 ps of swing in the last microsecond, settled by 3.78 µs only). The spur in the last microsecond was -34.7 dBc, which meets the -32 dBc row but not the -35 dBc stretch row.

The run measures the loop without the centering path, which is meant to take up the band step. Once the V-to-I has its centering DAC, the preset `center` must follow the band (`--preset center=N`), otherwise this run shows the fine span alone absorbing a whole band step.

| figure (fast, schematic, by hand) | value |
|---|---|
| start error, first pulse | 2.02 ns, 2.15 ns |
| locked, swing in the last 1 µs | 0, 258 ps |
| static phase error | 81 ps |
| reference spur | -34.7 dBc |
| power | 4.26 mW |
| CPU of the lock run | 2,378 s, plus 80 s to align and 195 s of block runs |
