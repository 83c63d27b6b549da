# CPU of the buffer and osc benches

Both benches spend their CPU in ngspice time points. A point of the buffer deck costs about 15 ms and one of the osc deck about 10 ms, whatever the circuit is doing, so the CPU follows the number of runs and the simulated time of each. The ring needs about 10 to 15 ns after en before its frequency and the buffer's duty stop moving (`main_ring-start-settling.md`), and that settling is the largest share of every run in both benches.

Every figure below is from runs by hand on the schematic, on the shared 8-core machine with a load average of 7 to 8. The same run's CPU moved by up to 20 % between repeats under that load (the osc bench's unchanged DAC sweep took 247 s in one run and 281 s in another), so differences under about 20 % are noise.

## Buffer bench

Signoff calls the bench once for every corner and once for every mismatch sample, so at tt it runs 21 times (the nominal run and 20 samples with seeds 1 to 20). Each call must find its own bands, because benches share no results, so several samples cannot share one deck.

The bench now starts the ring 0.5 ns into the run instead of 2 ns, counts its cycles from 10 ns after en instead of 15 ns, and counts two cycles instead of eight. A run ends a quarter period after the last counted edge could fall. It is sized from the band's guessed frequency at 0.8 of it for the first run and at 0.95 once a run has scaled the guess, and a run that comes out too short is repeated at half that. The earlier bench ran two spare cycles at 0.75 of the guess. The band guesses use the bench's own band step of 7.3 %, which is the step between the bands near 0.3 and 0.6 GHz at tt, and the 0.3 GHz target still runs first (`buffer-band-switch.md`).

| corner | CPU before (runs) | CPU after (runs) | duty_min before / after | duty_max before / after |
|---|---|---|---|---|
| tt | 46.1 s (2) | 19.8 s (2) | 48.14 / 48.08 % | 48.81 / 48.74 % |
| slow | 50.2 s (3) | 24.7 s (3) | 48.02 / 47.91 % | 48.78 / 48.68 % |
| fast | 62.9 s (5) | 29.8 s (4) | 47.68 / 47.80 % | 48.56 / 48.42 % |
| tt, 20 mismatch samples | about 970 s (estimate, seeds 1 to 7, 14, 18 and 20 took 483 s in 25 runs) | 429 s (45) | 47.45 / 47.39 % | 49.54 / 49.60 % |

The largest change of any row's figure is 0.14 % points (duty_high at fast), within the 0.3 % points allowed. At fast the first 0.6 GHz band that comes within 4 % is now band 7 (579 MHz) instead of band 6 (610 MHz), because band 7 reads 579 MHz over two cycles from 10 ns after en, against 572 MHz over eight cycles from 15 ns, and so crosses the 4 % mark at 577 MHz. The mismatch figures before are the worst of seeds 1 to 7, 14, 18 and 20 by hand, and they agree with the 47.4 to 49.5 % of the 20 samples in the last clean-clone CI run. Sample by sample the figures moved by at most 0.17 % points (duty_min of seed 2).

With the planted fault (the output PMOS at 1.8 µm, applied to a copy) the bench reads a duty of 36.2 to 42.9 % at tt, so duty_low still fails.

At tt the bench now costs about 450 s with its samples, against about 250 s wanted, and the whole bench about 500 s against about 1,100 s before. Two ring starts of about 10 ns each, 21 times over, are most of it. Sharing one start between both targets by switching the band inside one run saves only a tenth of the simulated time and moves the 0.6 GHz duty (`buffer-band-switch.md`).

## Osc bench

The osc bench spends its CPU in four parts: the DAC sweep, the 48 band points, the ten gain points and the drift runs. Every band and gain point starts the ring from its own operating point, which costs 560 to 660 iterations of gmin stepping (about 2 s at tt), and then waits 15 ns (60 ns at the gain points) at 50 steps a cycle before it counts. The band points count three cycles and the gain points four.

Three changes cut the bench by 40 to 50 % at tt and fast and by almost nothing at slow:

- Every `tran` of the osc and osc_bands decks stops at its last counted edge (`.meas` with `autostop`) instead of at a stop time sized from a low frequency guess, which took about seven cycles after the settling where four are needed. The readings are the same to ten digits.
- The DAC sweep steps half a code at a time, with each changing bit line moving linearly, at a relative tolerance of 1e-5 (`osc-dac-sweep.md`). It gives up single-code misses of up to 0.6 LSB and runs in a third to a sixth of the time at tt and fast. At slow the old sweep already took only 64 s, and the new one takes 78 s.
- The band points run in three osc_bands decks, one for each control point, with all sixteen bands in one netlist load. Each band resets the circuit first, so that it starts from an operating point found from scratch as a run of its own does (`osc-restart-history.md`).

Both CPU columns are from runs by hand on the schematic on the shared machine (load average 6 to 8), with the earlier bench at commit 6441895. The split below the table comes from the time stamps of each run's log.

| corner | CPU before | CPU after | run folders (build/runs/) | largest change of a figure |
|---|---|---|---|---|
| tt | 1,086 s | 634 s | base_tt, final_tt | 0.0003 % (`center_lsb_current_ppm`) |
| slow | 602 s | 593 s | base_slow, final_slow | 0.107 % (`f_high_ghz`, see below) |
| fast | 1,192 s | 589 s | base_fast, final_fast | 0.43 % (`band_4_span`, see below) |

| part (s) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| DAC sweep | 303 | 113 | 64 | 78 | 420 | 69 |
| 48 band points | 493 | 312 | 326 | 307 | 548 | 324 |
| 10 gain points | 220 | 168 | 178 | 171 | 196 | 162 |
| drift runs | 78 | 43 | 36 | 39 | 40 | 35 |

`center_dnl_lsb` and `center_dnl_code` change far more, from 0.282 LSB at code 581 to 0.046 LSB at code 1 at tt, from 0.193 LSB at code 568 to 0.062 LSB at code 1 at slow and from 0.565 LSB at code 2024 to 0.040 LSB at code 1 at fast, because the old values were misses of the solver at single codes (`osc-dac-sweep.md`). At fast three band readings moved because the earlier bench read them after another point of the same deck: `band_4_low_mhz` (475.826 to 474.467 MHz), `band_4_high_mhz` (879.752 to 881.013 MHz) and `band_12_high_mhz` (522.976 to 524.855 MHz), and with them `band_4_span` and `band_12_span`. The same holds, by less, for `band_5_high_mhz` (+0.085 %) and `band_13_high_mhz` (+0.079 %) at fast and for band 0 at code 2047 and +7 ns at slow, which is `f_high_ghz` (781.213 to 782.052 MHz). A run of each of these points on its own gives the new value to ten digits. Every other figure at the three corners is within 0.06 % or 0.01 % points of the earlier bench.

The bench is still above the 400 s wanted. Under the same load the CI run's 812 s at tt came to 1,086 s by hand, so the new bench should take about 480 s in CI at tt and 500 s at fast. At slow the runs by hand did not show a saving beyond the noise of the load, which reached a load average of 11 while the new bench ran at all three corners at once. What is left is mostly the 58 ring starts. Their settling and their gmin stepping take the same time as before. Keeping the ring running and switching the band or the control point inside one run does not give the restarted readings (`osc-switched-runs.md`), and seeding the operating points moved readings by 0.36 % at fast (`osc-restart-history.md`).

## Block runs side by side, and the CI run of 85b53bd

The loop and model benches now run their block benches three at a time (`SPANLOCK_JOBS`, default 3), the loop bench runs its alignment beside the lock-state trim runs, and the jitter estimate runs both rings side by side. That shortens each bench's wall time, but signoff already runs eight benches at once, so the clean-clone CI run of `85b53bd` had up to about 20 ngspice runs on the 8 cores during its first half hour (load average 19 to 21). Every run's CPU seconds rose with the crowding: the block parameters took 817 to 987 s of CPU a bench in CI against 765 to 809 s by hand, and the lock runs 1,347 to 1,619 s against 1,075 to 1,345 s. The whole run took 25,354 s of CPU against 19,621 s for `be4e499`, and 4,750 s of wall time against 4,945 s. The loop bench's 1.4 µs lock run is the critical path: it started 25 to 29 minutes after the bench and took another 25 to 30. Fewer threads per bench while signoff runs eight benches, and a lock run that starts earlier, are the next things to try.
