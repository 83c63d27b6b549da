# Lock run: the two-run split tried and not kept

The specification allows two runs in place of a closed-loop run that takes over 30 minutes a corner: a settling run with a behavioural oscillator and divider fitted at the corner, and ten reference cycles on transistors alone, started in lock. Our lock run takes 45 to 56 minutes of CPU a corner, so we built the split (branch split-attempt) and ran it by hand at tt, slow and fast on the netlist of the last clean-clone run.

The settling run replaced the main ring, the divider and the output buffer by stand-ins. The main ring became a phase integrator whose frequency follows v(ictl_p) through a quadratic fitted at the run's band and centering code: the transistor ring gives the frequency at three V-to-I inputs (mid-range and 50 mV either side) and the stand-in, whose 72 starvers load the V-to-I as the ring does, gives v(ictl_p) at the same inputs. The stand-in's own v(ictl_p) is needed because the ring's switching pulls the average of that node by about 1 mV, which is 0.5 % of frequency. The settling run then went on through a reference frequency step of 1000 ppm for the model comparison, and the transistor run started from the lock presets with the divider 1 ns late.

| figure | tt | slow | fast |
|---|---|---|---|
| settling run, worst distance from the mean in the last 1 µs | 167 ps (not locked) | 38 ps | 53 ps |
| settling run, static phase error | 562 ps | 6 ps | 606 ps |
| settling run, settled by | 3.98 µs | 1.52 µs | 2.50 µs |
| ten transistor cycles, output edges a cycle | 12 | 12 | 12 |
| ten transistor cycles, first and last error | +0.43 and -3.19 ns | +1.01 and -2.46 ns | +0.37 and -4.33 ns |
| CPU, whole bench | 4,099 s | 4,173 s | 4,466 s |
| CPU of the signed-off bench (full transistor run) | 3,973 s | 3,632 s | 4,425 s |

All runs are the loop bench by hand on the schematic. Three findings made us keep the full transistor run.

- The settling run costs 357 s per µs against 761 s for the full transistor loop, only half. With 50 ps steps every time point is kept, so the line, the integrating ring and the detectors still dominate. A probe of the first 0.145 µs took 55 s with the behavioural main ring against 92 s without it. A 100 ps step cut it by a third, but the integrating ring's preset is fitted at 50 ps.
- At tt the settling run does not hold lock. Its phase error wanders by ±180 ps with a period of about 3 µs around -560 ps. The full transistor run at tt has the same slow mode at a smaller size (77 ps, a tail drift of 120 ps/µs), so the stand-in changes the loop enough to move a marginal corner across the limit. We did not find which difference does it; the stand-in reacts at once to v(ictl_p), while the ring's starved supply nodes filter it.
- Ten cycles started "in lock" are not in lock. The rings start with the run and the start transient moves the error by 3.6 ns in ten cycles, so these cycles show the count and the sign but nothing of the locked loop. The power and spur of those cycles are those of the start, not of lock.

With a frequency step of its own (about 2 µs more of settling run), the settling run plus the transistor cycles took 4,099 to 4,466 s, as much as the full run. Because benches share no results, a separate step bench would repeat the block runs of the loop bench (about 1,400 s a corner with the model's parameters) and a settling run, which the CPU budget cannot take either. The step therefore stays unbuilt (`step_bench`, `spanlock:spec:model_frequency_step`).
