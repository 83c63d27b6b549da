# Lock run: integrator trim loaded 60 ns before the ring starts

The lock bench loads the integrator trim through `d_cosim` at about 40 ns and starts the ring at 100 ns, so the ring's first period comes out 1.7 % short while its trim nodes settle. That adds about 1 ns to the start and is part of the swing to -3.8 ns after the 2 ns step. We tried starting the ring at 400 ns instead (every later time of the bench moved with it), by hand on branch tstart, schematic, 4.1 µs after the start:

| corner | run | worst distance from the mean, last 1 µs | static error | settled by | spur | CPU |
|---|---|---|---|---|---|---|
| tt | start at 100 ns (signed off) | 77 ps | 338 ps | 2.58 µs | -53.2 dBc | 2,786 s |
| tt | start at 400 ns | 66 ps | 363 ps | 2.54 µs | -51.8 dBc | 3,705 s |
| slow | start at 100 ns (signed off) | 26 ps | 110 ps | 2.52 µs | -52.8 dBc | 2,534 s |
| slow | start at 400 ns | 23 ps | 119 ps | 2.02 µs | -53.6 dBc | 3,371 s |

The fast run had not finished when this was written. The later start settles slow half a microsecond sooner but barely changes tt, whose tail still drifts, and it costs about 0.3 µs of simulation more. The later runs shared the machine with a CI run, so their CPU reads high. It is not in the bench yet.
