# model: phase step against the revised transistor loop

We compared the model with the transistor lock run at tt on the revised blocks (N = 12, band 4, centering code 1050, gain code 6, trim 83 and 11 with a fraction of 0.511, main PFD released 1.5 periods after `run`, first error 1.98 ns). With the parameter file of the model bench at tt the two sequences differed by 149 % (`model.phase_step_agreement`, limit 20 %). The model swung to -3.35 ns at 0.24 µs where the transistors reached -0.77 ns, and settled faster. Four causes account for most of it.

| cause | agreement after it | where |
|---|---|---|
| parameters measured on a later V-to-I bias than the transistor run | 149 % to 67 % | parameter file |
| gear and the tracker's fast gear on in the model's phase step | 67 % to 71 % | model bench, mended |
| line steered while `su` and `sd` overlap | 71 % to 59 % | line model, mended |
| integrator trim loaded 60 ns before `run` in the loop bench | 59 % to about 36 % | loop bench |

The figures are from the model at tt (Icarus) against the same transistor waveform. The last row is an estimate, explained below.

## Parameters from another netlist

The transistor run used the V-to-I bias mix of 3 PTAT and 18 CTAT units, and the parameter file came from the later mix of 7 and 14. Every other block is the same in both netlists. The later mix puts band 4 at 614.9 MHz at code 1024 against 597.1 MHz, so the model's main ring started 3 % fast and PFD2 had to build up -3.6 ns of offset to pull it in. We measured a parameter file on the transistor run's own netlist (`scripts/params.py` under that header and netlist, 625 s of CPU), which gives 597.15 MHz and a K_t of 5.12 MHz/ns. A parameter file must always come from the netlist of the transistor run it is compared with.

## Trim loaded just before the start

In the loop bench the trim tracker takes its presets at about 40 ns and `run` rises at 100 ns. The integrating ring and the line still settle from the step of their codes from 0. We built a deck of the ring, the line and the pulse generator with the codes stepped at 40 ns as in the loop (tt, schematic, by hand). The ring's first edge came 0.21 ns early, its first period was 19.67 ns (1.7 % fast), and the excess shrank by about 0.55 a period, which adds up to about 1 ns of phase. The line's first delay was 19.51 ns instead of 19.93 ns. With the codes steady from time zero the same deck gave 19.98 ns for the first period. The transistor loop shows the fast start too (first period 19.674 ns, first line delay 19.63 ns), so PFD2 saw 2.83 ns on its second pulse where the model saw 1.73 ns. A restart after standby keeps its codes, so the model starts as such a restart, and the loop bench should load the codes at least 0.3 µs before `run`. Driving the model's ring with the measured excess, period by period, gives 36 %, which is how the last row of the table was found.

## What is left

With that start the model swings to -1.64 ns where the transistors reach -1.27 ns, and it returns faster. In the transistor run between 0.6 and 1.5 µs the ring slips 26.7 ps a cycle per ns of main error, with no slip at -0.51 ns. The model slips 24.9 ps with no slip at -0.28 ns. Later in the transistor run the no-slip point moves to about -0.22 ns. At its end the transistor run is still drifting (the ring runs 110 ppm fast over the last 0.4 µs). The vcdl bench measures the ring's shares with one pulse pair every third period, while in lock a pair comes every cycle. We expect that to explain the remaining difference, but it has not been measured yet. The pulse generator at code 6 is not the cause (gain 0.990 and offsets of 1.634 and 1.631 ns, against 1.000, 1.642 and 1.640 ns at code 5, pulse_gen bench at tt by hand).

The main ring's start frequency matters much less. Before PFD2 ran, the transistor main ring ran at 598.8 to 599.1 MHz with both V-to-I inputs at 0 V. The osc deck gives 599.6 MHz at code 1050 with 12 mV inputs, and the model's straight-line centering span gives 600.5 MHz. The DAC's slope near code 1024 is only about 0.74 of its end-to-end average. Setting the model to either measured frequency moves the agreement by 2 to 5 points only.
