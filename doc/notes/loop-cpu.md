# CPU of the transistor lock run

The lock run took 2,388 s of CPU at tt for 4.1 µs, against 15 minutes a corner. Almost all of it is spent evaluating the devices. In a 0.5 µs run at tt, 295 s of the 324 s of analysis went into loading the matrix (496 PSP devices, about 5 ms an iteration), 10 s into factoring and 3 s into solving. Each time point takes 4.4 Newton iterations on average and about 12 % of the points are rejected. The 50 ps step limit sets most of the points (26k points per µs). It cannot be raised, because the integrating ring's preset is fitted at that step and its frequency moves with the step.

We tried each setting on a short run that stops 0.4 µs after the ring start, with the tt presets of the trim fit and the band search, and compared the phase error of every reference cycle against the same deck with the settings of the lock run. The short runs shared a loaded machine, so the iteration count is the firmer measure of cost.

| attempt | CPU (s) | iterations | time points | worst change in phase error | kept |
|---|---|---|---|---|---|
| first settings (Sparse solver, every vector saved) | 291 | 54,617 | 12,650 | reference | |
| only the vectors the bench reads (`.save`) | 293 | same | same | 0 ps, 242 MB down to 58 MB | yes |
| KLU solver in place of Sparse | 265 | 54,454 | 12,634 | | yes |
| KLU and `.save`, tt presets (new reference) | 288 | 57,697 | 13,085 | reference | |
| Sparse solver, tt presets | 230 | 57,777 | 13,099 | 16 ps at one edge, under 8 ps elsewhere | |
| `trtol` 10 instead of 7 | 240 | 53,383 | 11,816 | 52 ps (36 ps at the first edge) | no |
| `reltol` 2e-3 instead of 1e-3 | 218 | 48,264 | 10,556 | 66 ps (44 ps at the first edge) | no |

The first three rows ran with the bring-up presets (`--no-blocks`), with which the loop slips cycles, so they were compared on cost only. Saving only the vectors the bench reads leaves the CPU as it was but cuts the memory of a 4 µs run from about 2 GB to under 0.5 GB, which matters with six runs side by side in CI. KLU takes the factor and solve steps from 24 s to 14 s in the 0.5 µs run, which is only 3 % of the whole. The CPU column moved by more than that between runs of equal work on the loaded machine. The two solvers agree within 16 ps on every cycle, which we take as the numerical floor of the comparison. A looser `trtol` saves 8 % of the iterations and a looser `reltol` 16 %, but both change the main ring's free-running frequency by about 300 ppm. That shows as 36 to 44 ps at the first divider edge, before the loop has acted, and the difference stays in the phase error sequence, so we kept both at their defaults.

The whole lock run with KLU, `.save` and the new start sequence took 2,281 s of CPU at tt for 4.1 µs (556 s per µs, by hand on the loaded machine), plus 89 s for the short run that aligns the start and about 170 s for the block runs that make the presets. It locked with the same figures as before within the floor above.

| figure at tt | 4.1 µs run | same run judged at 3.1 µs |
|---|---|---|
| locked | 1 | 1 |
| swing around the mean in the last 1 µs | 30 ps | 68 ps |
| static phase error | 1,342 ps | 1,319 ps |
| settled by | 1.76 µs | 1.82 µs |
| reference spur | -46.9 dBc | -45.4 dBc |

A run that stops at 3.1 µs would save a quarter of the CPU, but the loop is still creeping toward its static error then, so the swing doubles and the static error moves by 24 ps. We keep 4 µs (`RUN_TIME`) until the loop settles within about 1.2 µs at every corner, and `--run-time` lets a shorter run be tried. With every setting that leaves the figures unchanged, the run stays near 2,300 s at tt, so it is still over the 30 minutes a corner beyond which the specification asks for two runs. A run of about 3 µs brings it to about 1,800 s, and the aim of 15 minutes needs half the device evaluations, which none of these settings gives without moving the figures.

KLU was later dropped again: with the revised integrating ring it ran the ring 7 % slow (`loop-klu-ring.md`), so the small saving it gave is not worth the risk.

The two-run split that the specification allows above 30 minutes a corner was built and tried at every corner later, and not kept (`loop-two-run-split.md`).
