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

The tuning runs now count three cycles at each point instead of four, and their settling of 15 ns stays. Two cycles, tried first at tt, moved `band_overlap_pct` by 0.52 % and `fine_high_n12_pct` by 0.72 % of itself, so the tuning points count three and the gain points keep four. The DAC run keeps its sweep of every code and runs the following input sweep, which the bench does not read, at one point.

| corner | CPU before | CPU after | largest change of a figure |
|---|---|---|---|
| tt | 847 s | 812 s | 0.21 % (`band_overlap_pct`, 65.46 to 65.32 %) |
| slow | 600 s | 578 s | 0.29 % (`band_overlap_pct`, 54.68 to 54.52 %) |
| fast | 1,044 s | 1,018 s | 0.20 % (`band_overlap_pct`, 71.39 to 71.25 %) |

Three cycles instead of four take 8 % of the time points off each tuning point, which the load on the machine hides. The bench stays far above the 300 s wanted. At tt the DAC sweep takes 230 to 280 s on its own (`osc-dac-sweep.md`), the 48 tuning points about 330 s, the ten gain points about 160 s and the drift runs about 45 s. Each tuning and gain point restarts the ring in the osc deck and waits 15 or 60 ns for it to settle. A shorter bench needs a deck that keeps the ring running from one point to the next, or a DAC reading over fewer codes, and neither is a matter of counts.
