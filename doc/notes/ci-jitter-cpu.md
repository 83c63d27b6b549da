# CPU of the jitter estimate

At tt the jitter part of the model bench took 515 s of CPU (`python3 scripts/model.py --from params.txt --corner tt` by hand on the tt parameter file of the revised loop, schematic, run folder `build/j0`). We timed every ngspice run of it from the times of its files (wall time of single-threaded runs):

| runs | before (s) | after (s) |
|---|---|---|
| integrating ring, kick run | 57 | 26 |
| integrating ring, two probe runs | 21 | 11 |
| integrating ring, 20 noise runs | 21 | 22 |
| main ring, kick run | 198 | 136 |
| main ring, two probe runs | 132 | 106 |
| main ring, 20 noise runs | 41 | 38 |

The after column is the same run with the counts below (`build/j2`), and its jitter part took 378 s of CPU. The same code took 487 s in a later sitting (`build/j3`). The model bench's figure includes about 39 s of the script's own, mostly reading the noise files. The machine was shared, so equal runs differ by up to 1.5 times between sittings. The main ring's runs are exactly the same decks in both columns, and another sitting gave 188, 145 and 52 s for them.

## What was cut

The integrating ring now takes 16 kicks three cycles apart instead of 24 kicks four cycles apart. Its phase answer has settled at the second edge after a kick (the shift of edges 2 to 4 agrees within 0.3 ps of a 2 to 50 ps step, and the fit leaves 0.09 ps rms), so two used edges per kick are enough. Its probe runs take 100 steps a cycle and 8 cycles, which moves d ln f / d ln I from 0.992 to 0.994.

A noise run costs the same with 1, 3 or 5 points a decade (2.0 s for the main ring), because the operating point is solved twice and the 36 frequencies are cheap. Fewer frequency points save nothing. Fewer frozen points do change the estimate. Taking every other one of the 20 points from the same runs moved the total from 102.7 to 70.6 ps, so we kept 20.

## Why the main ring was not cut

Every count of the main ring's runs is as it was. Its kick steps (8.6 ps rms) sit in a period ripple of about 0.1 % with a 30 ns period that the control chain still shows 100 ns after the start, and the fit leaves 2.2 ps rms, correlated from edge to edge. The fitted sensitivity therefore alternates in sign from one kick position to the next, and the shared sources (V-to-I, filter and bias), which are scaled by the ratio of the probed d ln f / d ln I to the kicks' own sum, follow whatever ripple the kicks happened to sample. Any change of the kick run redraws that ripple. The rows below were run by hand at tt from the same parameter file and N = 12 preset (schematic), the second through the model bench and the last two through `jitter.estimate`. The integrating ring's counts do not enter these figures.

| change to the main ring's runs | V-to-I and filter (ps) | other bias (ps) | sum check | total (ps) |
|---|---|---|---|---|
| none (before) | 74.4 | 68.8 | 0.75 | 102.7 |
| probe runs at 100 steps and 8 cycles (d ln f / d ln I 1.19 instead of 1.11, kick spacing 0.06 % longer) | 66.1 | 63.7 | 0.65 | 93.2 |
| 12 kicks, 30 ns start | 114.9 | 96.1 | 0.25 | 150.7 |
| 12 kicks, 30 ns start, 100 steps a cycle | 118.7 | 88.1 | 0.22 | 148.8 |

The held currents at the frozen points agree within 1 % between a 30 ns and a 60 ns start, so the spread comes from the kick run alone. No count change of the main ring can keep its sources within a few per cent. The whole estimate with the counts of the last row still took 235 s of CPU, so 200 s cannot be reached by counts either. The main ring's sensitivity needs a different measurement, for example a kick-free run of the same deck subtracted edge by edge, which removes the ripple, or a larger kick charge.

## Figures before and after

Both runs were made by hand at tt with the same parameter file (schematic, `build/j0` and `build/j2`).

| figure | before | after |
|---|---|---|
| total (ps) | 102.68 | 102.70 |
| integrating ring stages (ps) | 3.48 | 3.46 |
| integrating ring mirror (ps) | 14.69 | 14.81 |
| integrating ring bias (ps) | 5.48 | 5.55 |
| line (ps) | 0.98 | 0.99 |
| V-to-I and filter (ps) | 74.42 | 74.42 |
| main ring (ps) | 4.11 | 4.11 |
| other bias (ps) | 68.77 | 68.77 |
| integrating ring sum check | 0.980 | 0.944 |
| integrating ring d ln f / d ln I | 0.992 | 0.994 |
| jitter CPU (s) | 515 | 378 |
