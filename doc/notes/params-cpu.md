# CPU of the block parameters

The block parameters (`scripts/params.py`) run inside the loop bench and the model bench at every corner, and again under each planted fault, so a CI run makes them twelve times, each measuring its own blocks. On the shared 8-core machine (load average 5 to 7 from other work) they cost about 950 to 1,130 s of CPU a corner. They now cost about 690 to 830 s. That is still more than twice the 300 s wanted.

The runs were made by hand on the schematic with `python scripts/params.py --corner C --dir build/hand/params_after_C` (`params_after_fast2` at fast), and the same command on an export of commit 6441895 for the old code. Under this load one run's CPU moves by up to 20 % between repeats, so the osc rows, which did not change, show the noise.

| part | tt before | tt after | fast before | fast after | slow before | slow after |
|---|---|---|---|---|---|---|
| trim fit and first edge | 252 | 155 | 249 | 146 | 210 | 122 |
| vcdl | 170 | 128 | 139 | 133 | 150 | 110 |
| pfd_params and divider | 103 | 43 | 110 | 45 | 90 | 41 |
| pulse_gen short train | 238 | 164 | 241 | 170 | 239 | 171 |
| filter | 2 | 1 | 1 | 1 | 2 | 1 |
| osc: bands, K_t, centering | 360 | 322 | 373 | 336 | 258 | 243 |
| total | 1,125 | 813 | 1,113 | 831 | 949 | 688 |

All figures are CPU seconds. At tt and fast the before runs (`build/hand/params_before_C`) took their pulse_gen and vcdl parts from a working tree that already had part of the change. Those two rows come from the old decks run on their own instead (`build/hand/orig_pg_C`, `build/hand/orig_vcdl_C`), and their CPU is the part's line of the run, which had the same schedule. The slow before run is the old code throughout. The after runs used inputs 18 ns apart in the pulse_gen train, and the pulse_gen row after is the final 19 ns train run on its own at each corner (`build/hand/pg19_C`). Its simulated time is only 5 % shorter, so most of that row's difference is load.

## What changed

- Trim fit. The coarse and fine codes are found by a secant on the measured codes, and each estimate probes the pair floor(x), floor(x) + 1, so the bracket is confirmed by its neighbour. The bracket of a rising table is unique, so the codes, fraction and check are those of the bisection. At tt the search took 5 coarse and 3 fine runs where the bisection took 9 and 6, at slow 3 and 3 against 8 and 6. The fine search starts where the coarse runs put it, with a fine step of a 32nd of the coarse step. After three estimates that do not close the bracket it bisects. The first edge after run is read from the fine run at the preset's codes, which runs at the int_ring bench's own step, and agrees with the bench within 0.04 ps. A preset that the check moves still gets a run of its own.
- vcdl. The block parameters start the steering pairs at ring edge 3 instead of 6, right after the two warm-up pulses, so the run is 19 periods instead of 22. The deck's own default, which the loop bench runs when it has no block parameters, is unchanged.
- pfd_params. The main detector with its pulse generator and the reference buffer are read in the second cycle, while PFD2's sweep needs nine cycles. The deck now runs as two decks, `sweep=0` for 45 ns with everything but the ripple filters, and `detector=0` for the sweep with PFD2 and its filters only. At fast the two took 36 s where the whole deck took about 97 s.
- divider. The step delay is taken at N = 6, where the run is half as long as at N = 12.
- pulse_gen short train. The inputs come 19 ns apart instead of 20 ns, and each code still steps 8 ns after the last input of the group before. An output depends on the outputs before it (`pulse_gen-short-train.md`), so closer inputs move the offsets. At 18 ns the code 7 offset moved by 19 ps at slow, against 20 ps allowed. At 15 ns it moved by 25 ps at tt and at 10 ns by 54 ps.

## What did not help

The osc deck spends its CPU in time points, about 12 to 15 ms each, and very little in loading the kit. Nine bands run as successive transients in one ngspice process (band code altered in between) took 115 s at tt, the same 13 s a band as separate runs, and read the same frequencies within 1.5 ppm. So merging the band runs, or the two K_t points of a band, saves nothing, and that deck was dropped.

Switching the band inside a running ring was not tried. A fresh start still reads about 0.4 % fast 17 ns after en (`main_ring-settled-count.md`), so a band read after a switch, later in the run, would move from today's figure by more than the 0.15 % allowed. Switching units in also carries their stale state (`buffer-band-switch.md`).

The K_t runs keep their 20 cycles from 40 ns, because those average the control chain's 30 ns ripple and match the loop bench's settled runs.

## Figures against the old code

| figure | allowed | tt | fast | slow |
|---|---|---|---|---|
| band mids, f_n6, f_n12 | 0.15 % | 0 | 0 | 0 |
| K_t | 3 % | 0 | 0 | 0 |
| centering span | 2 % of itself | 0 | 0 | 0 |
| k_s | 2 % | 0.04 % | 0.06 % | 0.06 % |
| pulse_gen offsets | 20 ps | 4.5 ps | 3.9 ps | 10.0 ps |
| latest pulse_gen end | 0.1 ns | 0 | 0 | 0.001 ns |
| r_I | 3 % | 0.69 % | 0.86 % | 0.83 % |
| r_D | 3 % | 0.21 % | 0.05 % | 0.10 % |
| d_over_t | 1 % | 0.03 % | 0.03 % | 0.01 % |
| buffer delays, reset, PFD2 threshold | 10 ps | 0.00 ps | 0.13 ps | 0.00 ps |
| divider step | 10 ps | 0.44 ps | 0.10 ps | 1.45 ps |
| ring trim and fine | same, 1 | 82 and 43, same | 48 and 29, same | 137 and 44, same |
| preset check | 15 ppm | +5.7 ppm, same | -1.7 ppm, same | +1.6 ppm, same |

Each entry is the largest change in its row. Part of the r_I change comes from the vcdl deck's new operating-point shunt (`vcdl-fault-operating-point.md`), which alone moves r_I by up to 0.2 %.

## Where the rest goes

The osc part alone, 16 fresh ring starts and four settled runs, takes about 250 to 340 s, and the short pulse_gen train and the vcdl run are each one transient of the pulse generator. Reaching 300 s a corner needs fewer osc time points, for example band figures counted from a shorter start, which changes the figures the model is given by more than the 0.15 % they may move today.
