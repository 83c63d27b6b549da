Design review
=============

The plan was reviewed before any circuit was drawn, by reading and by short
linear and sampled loop calculations. Each finding below keeps its number, the
case that breaks the plan, how bad it is, what was changed, and the run or test
that covers it now. A second reading of the plan later added the cases R2-1 to
R2-6. Where the covering run does not exist yet the row says which part it
waits for, and the same item stands in ``signoff/pending``.

Figures quoted in the last column come from the schematic runs named there, at
the typical corner unless a corner is given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - DR-1
     - Noise entering at PFD2 is not attenuated by the loop. It is scaled by
       1/|k_s (r_I/(sT) + r_D)|, so a low-power integrating ring dominates
       the jitter (about 90 ps for a 0.1 mW ring).
     - fatal
     - The integrating ring is sized as the jitter-critical block, the fine
       span is kept narrow to hold K_t down, the filter has at most 100 kΩ in
       series, and every source is referred through its own transfer.
     - ``scripts/jitter.py`` refers every source through its own transfer,
       with known-answer tests of the transfers. The estimate is far over the
       row (``spanlock:spec:jitter``, ``dr1_ring_noise``).
   * - DR-2
     - With PFD2 on the reference rising edge, the hand-over between edges in
       the line falls under the steering pulses, so a line 5 % short or long
       loses or doubles the proportional path.
     - fatal
     - PFD2 compares on the reference falling edge, half a period away from
       the pulses.
     - vcdl bench prints D/T: D/T = 1.029 at tt, 1.012 slow, 1.025 fast (``benches/vcdl.sp`` by hand, schematic); the loop bench prints it again at each corner as ``loop.d_over_t``. The model bench runs the line at 0.9 T and 1.1 T with PFD2 at -7, 0 and
       +7 ns (``dr2_swing_ps``).
   * - DR-3
     - In a noiseless run ``lead`` keeps one sign while a static error
       remains, so a lock rule on sign runs never fires and a tracker that
       starts only in lock never starts.
     - fatal
     - The tracker runs from the first closed-loop state on. Lock is the exact
       divider count over four windows and a clear ``wide`` flag.
     - Tracker and modulator built (``rtl/int_trim.sv``, Icarus bench). The
       controller bench calibrates with the ring half a coarse step off in a
       noiseless loop and declares lock.
   * - DR-4
     - Gain trim counts cycles to the first sign change of ``lead``. A static
       error of 200 ps biases the count by 10 %.
     - serious
     - Gain trim starts only after the tracker has converged.
     - Controller bench: a second calibration with the ring offset the
       other way keeps every gain count within 5 %. The bandwidth and peaking
       rows come from the model bench.
   * - DR-5
     - Dithering a 0.25 % trim step moves the ring phase 50 ps a cycle, so
       fractions near an integer give 100 to 250 ps of phase wander.
     - serious
     - Fine steps of 1/32 coarse step (about 80 ppm) and only the finest bit
       dithered.
     - Modulator built and checked in the Icarus bench and through d_cosim.
       The model bench sweeps the fraction over 0.002, 0.01, 0.03 and 0.1
       (``dr5_worst_ps``).
   * - DR-6
     - On leaving standby PFD2 sees an unpaired reference edge and latches,
       which kicks the loop by 7 to 12 ns.
     - serious
     - PFD2 is held in reset until just before the first delayed ring edge.
     - The lock run uses this sequence (PFD2 released 25 ns after the ring
       start, 5 ns before its first delayed edge). The model's core checks that the first
       UP2 or DN2 pulse after a restart is under 1 ns; the controller releases
       PFD2 one period after ``run``.
   * - DR-7
     - Relock from a mid-range restart is limited by the slow root near the
       zero, 2.8 to 3.2 µs against a 3 µs limit.
     - serious
     - A ``gear`` leg doubles r_I for the first microsecond.
     - int_ring bench prints the first-edge time and r_I with and without
       gear: first edge 9.957 ns after ``run`` at tt (error -0.043 ns), -0.063 ns slow, -0.115 ns fast; r_I 0.0161 and 0.0321 with gear at tt (``benches/int_ring.sp`` by hand, schematic). The model bench prints relock with the gear on and off.
   * - DR-8
     - A binary band bank has its largest step at the top, so 8 % steps allow
       a coarse range of only 2.2, too little for the corner spread.
     - fatal
     - Fifteen thermometer cap_cmim units graded for equal steps.
     - osc bench prints every band, the step ratios and the range:
       at tt the band steps are 7.03 to 7.39 %, at slow at most 7.90 %, at fast at most 7.16 %; the centre frequency is 0.425 GHz slow and 0.535 GHz fast, so P = 1.26 between those corners, against 1.54 and 1.46 that the ranges absorb (``scripts/osc.py`` by hand, schematic).
   * - DR-9
     - Three equal RC sections do not give three poles at the same frequency,
       and the rppd and cmim spread moves the filter.
     - serious
     - The filter is specified by its loaded poles, at or below 13.5 MHz at
       every corner, with at most 100 kΩ in series.
     - Filter bench prints the loaded poles: two loaded poles 7.66 and 15.8 MHz at tt, 6.41 and 13.0 MHz slow, 9.21 and 19.2 MHz fast, group delay 31, 37 and 26 ns (``benches/filter.sp`` by hand, schematic). The fast corner's upper pole is above 13.5 MHz and the latency is over the 30 ns budget, both still open. The spur rows at
       every corner come from the lock run.
   * - DR-10
     - One transistor run carrying the lock, phase step and frequency step
       takes 32 to 40 minutes a corner.
     - serious
     - Separate lock and frequency-step benches, each under 15 minutes.
     - The loop bench prints its CPU seconds: 2,388 s at tt, 2,094 s slow and
       2,557 s fast for 4.1 µs (loop bench in the CI run, schematic), over the
       15-minute budget. Still open.
   * - DR-11
     - The plan's L(s) carried a stray factor of 2π f_ref.
     - minor
     - Corrected.
     - Model bench: the main loop's modulation sweep against the small-signal
       L(s) (``lsig_*`` figures).
   * - DR-12
     - The lock run cannot wait for the tracker, and a trim preset fitted at
       50 steps a cycle carries about 1300 ppm of integration error.
     - serious
     - Presets fitted at 400 or more steps per ring cycle with the ring's real
       loads, within 25 ppm.
     - The loop bench prints the preset error: -2.6 ppm at tt (``scripts/trim_fit.py`` inside the loop bench, 400 steps a ring cycle, schematic).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R2-1
     - The tracker moved only five fine bits, 0.26 % in all, while the ring
       drifts over temperature by far more. A tile calibrated cold loses lock
       when it warms.
     - serious
     - A sixth fine bit, so the fine range spans about two coarse steps, and
       the tracker carries into the coarse trim when the fine code leaves
       its middle window.
     - int_ring has six fine bits. The Icarus bench checks the carry both
       ways. The case holds and is worse than stated: at one trim (114, 16) the
       first-cut ring runs at 41.2 MHz at -40 °C and 62.5 MHz at 125 °C, about
       2,600 ppm/°C (``benches/int_ring.sp`` at tt with ``--temp``,
       schematic). The tracker can follow that with the carry, but the ring's
       bias needs a low temperature coefficient before standby relock can
       hold (R2-2). Listed as open. The model run that
       calibrates at one end of the temperature range and drifts to the other
       waits for the model.
   * - R2-2
     - After a temperature change in standby the kept trim is off, and the
       static error that follows is far outside 100 ps within 3 µs.
     - serious
     - On waking, the controller must correct the trim from the size of the
       phase error, not only its sign, within the relock time.
     - The controller corrects the trim on waking while ``wide`` is set,
       then runs the tracker's fast gear. With the integrating ring moved by
       0.1 % in standby the wake takes 3.6 and 6.2 µs for the two signs in
       the model against 3 µs (``r2_2_wake_trim``): the logic sees only the
       sign and whether the error is over 0.5 ns.
   * - R2-3
     - ``wide`` defined as UP or DN still high 0.5 ns after the reference
       edge misses a divider edge that leads by nanoseconds.
     - serious
     - ``wide`` is set when the UP or DN pulse is longer than 0.5 ns,
       whichever edge came first.
     - pfd bench at ±3 ns: wide set for +3 ns and -3 ns, lead follows the sign (``benches/pfd.sp`` at tt, slow and fast, schematic). The controller bench keeps lock with
       ±0.24 ns of static error and loses it with ±2.4 ns, both signs.
   * - R2-4
     - Gain trim needs single cycles of N - 1 and N + 1, which at the ends of
       the range are 5 and 13.
     - serious
     - The divider is designed and benched for 5 to 13 with single-cycle
       changes. The user's ratio stays 6 to 12.
     - divider bench: every N from 5 to 13 counts exactly at slow and 0.8 GHz and at tt and fast at 0.6 GHz, with single-period changes to N+1 and N-1 (``benches/divider.sp`` by hand, schematic).
   * - R2-5
     - Logic clocked at 50 MHz cannot count 50 MHz ring and divider signals
       through synchronisers, and a count captured on the reference rising
       edge is off by one in lock.
     - serious
     - Counters are clocked by the counted signals, and the divider count is
       captured on the reference falling edge.
     - ``rtl/edge_count.sv`` counts with Gray counters clocked by ``div`` and
       ``iring`` and captures on the reference falling edge; its testbench
       checks the counts in lock and free-running.
   * - R2-6
     - In standby the main PFD is not reset, so it wakes with UP set and a
       band that starts fast slips a cycle.
     - serious
     - The main PFD is held in reset during standby and coarse trim and is
       released on a reference falling edge before the first divider edge.
     - The lock run releases the main PFD this way. The controller holds
       both PFDs in reset through standby, and the model bench wakes with the
       main ring 2 % fast and 2 % slow.

Review of the first transistor loop
-----------------------------------

The first loop on transistors was reviewed by reading its netlists, benches
and the CI waveforms, with short block runs at one corner. The revised plan
then went to one more reader (R3-8 to R3-12). Figures in the last column are
schematic, from the runs named there, by hand unless CI is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R3-1
     - Both rings sped up by 50 to 63 % from -40 to 125 °C at fixed codes, and
       the integrating ring could not reach 50 MHz at two crossings.
     - fatal
     - Temperature-compensated bias: a weak-inversion PTAT core and a VGS/R
       CTAT core summed, a flat mix for the rings and a falling mix for the
       V-to-I.
     - osc bench prints ``osc.drift_pct`` (project row, ±5 %): by hand
       -0.73 % at tt, +1.74 % slow, +3.70 % fast (by hand). Integrating
       ring trim ends bracket 50 MHz with at least 9 % to spare at every
       corner and crossing (``doc/notes/crossings.md``).
   * - R3-2
     - The zero sat at 370 kHz, peaking was over 2 dB at every gain code and
       the gain code clamped at slow.
     - serious
     - Narrow fine span (about ±7 %), centering path for the slow part,
       per-stage line steering for r_D near 0.9 to 1.0, ring legs resized.
     - osc bench: fine span -7.6/+6.9 % and K_t 6.36 MHz/ns at N = 12 (tt).
       vcdl bench through the transistor pulse generator: r_D 0.97/0.95 at
       tt, 0.85/0.89 slow, 0.97/0.92 fast; r_I/r_D 0.029, 0.028, 0.034. The
       loop bench prints the wanted gain code (4, 5 and 3 by hand) and fails
       outside 0 to 7. The main loop alone peaks 1.2 to 1.3 dB (model bench
       by hand); the whole-reference rows stay open (B-1).
   * - R3-3
     - The lock run's main PFD was released before a reference edge with the
       divider held, so its first pulse was a 21.5 ns kick.
     - serious
     - The main PFD is released after that edge, and a short alignment run
       places the first divider edge 2 ns after the reference.
     - loop bench prints ``first_pulse_ns`` and fails over 3 ns.
   * - R3-4
     - At fast a lock half a band step from the band's centre gave -31.1 dBc.
     - serious
     - Centering DAC (11 bits, ±16 %) so PFD2 locks near zero offset; the
       loop bench presets the centering code for the run's band. Ripple
       filter as one section near 11 MHz with 15 ns of delay.
     - Filter bench: pole 10.9 MHz tt, 9.0 slow, 13.2 fast, delay 14.7, 17.7
       and 12.1 ns, and at most 13.0 MHz at the crossings. Spur rows at
       every corner from the loop bench; ``make lock-offband`` at fast with
       the band one step off locked with -45.1 dBc (by hand).
   * - R3-5
     - The shares were measured from ideal sources and differed from the
       loop's by 24 to 41 %.
     - serious
     - Shares measured through the transistor pulse generator with both legs
       loaded, for each sign.
     - vcdl bench (``r_i_up``, ``r_i_dn``, ``r_d_up``, ``r_d_dn``) with a unit
       test that catches a halved or doubled share and swapped signs.
   * - R3-6
     - The pulse generator's 1.3 ns common offset did not cancel, it
       remembered long pulses and its drivers sagged.
     - serious
     - Rebuilt: both ramps rest where their comparator stopped them, current
       sources stay on, 16 µm drivers.
     - pulse_gen bench with the real ring and line loads: offsets equal
       within 1.3 ps and droop 8.3 mV at tt, memory within 2.7 % for codes 0
       to 6. The common offset (1.65 ns) shifts the locked ring by 100 to
       300 ppm, which the loop bench now takes into the trim preset
       (``doc/notes/loop-lock-preset.md``). The block was replaced by the
       time amplifier of R4-1 and R4-7; its open items are listed under R4-4
       and R4-7.
   * - R3-7
     - The lock run took about 2,400 s of CPU a corner.
     - serious
     - Only the vectors the bench reads are saved; KLU was tried and dropped.
       Looser tolerances were tried and rejected because they moved the phase
       error.
     - Loop bench prints ``cpu_s``: 2,786, 2,534 and 3,066 s by hand. Still
       over 30 minutes a corner. The two-run split was built and run at every
       corner by hand, and not kept: its settling run costs half the full run
       and does not hold lock at tt (``dr10_cpu``; attempts in
       ``doc/notes/loop-cpu.md`` and ``doc/notes/loop-two-run-split.md``).
   * - R3-8
     - The 10 µA bias sink's noise reaches the output times about 1.2 µs.
     - fatal
     - Ring and line bias low-passed at 0.8 to 2.5 kHz.
     - bias bench prints the corner. The jitter estimate
       (``scripts/jitter.py``) shows the fix is not enough: flicker of the
       bias core and of the ring's own mirror dominate (``bias_noise``,
       ``int_ring_mirror_noise``). Model case with the ring current modulated
       by 1e-4 at 50 kHz agrees with the transfer within 0.6 % at tt.
   * - R3-9
     - Five fine bits with no carry could not follow 600 ppm/°C.
     - fatal
     - Six fine bits, carry into coarse, coarse count of 1,024 ring cycles,
       wake correction.
     - Icarus carry test both ways; controller bench lands the coarse count
       within ±1.5 codes. The drift run from -40 to 125 °C in the model is
       not built (``r2_1_drift_run``).
   * - R3-10
     - Stored centering codes date from calibration, so a hop after a
       temperature change lands outside the fine span.
     - serious
     - Hops carry the running drift and write the present code back; DAC
       span ±16 %.
     - Controller bench checks the carry through the registers. osc bench
       prints the DAC span: at least +16.2/-23.0 % at every corner.
   * - R3-11
     - K_t spread by 2.16 over the corners.
     - serious
     - V-to-I tails ratioed to the ring's floor current, fed by the bias's
       falling mix.
     - osc bench prints ``kt_frac_n12_pct_per_ns`` per corner: 1.04, 0.89
       and 1.21 %/ns (by hand), after the pair was kept saturated at the
       loop's operating point (``doc/notes/v2i-pair-headroom.md``).
   * - R3-12
     - A centering tracker stepping whole LSBs wanders by 65 to 77 ps.
     - serious
     - Fractional centering code, least bit dithered at the reference rate.
     - Centering tracker testbench; model bench prints the wander of a
       locked run with the controller's trackers.

Found while building the revision
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - B-1
     - The reference's falling edge is PFD2's input, so a reference phase
       change reaches the output through PFD2 as well as through the main
       loop. The transfer from the reference is (L - G)/(1 + L), not
       L/(1 + L), and its peaking is 4.4 to 9.7 dB in the model.
     - serious
     - The loop moved to k_s r_D about 5, where the factor is 0.8 to 0.86
       (R4-1).
     - Model bench prints both the whole-reference and the main-loop
       figures; see R4-1.
   * - B-2
     - The PFD's reset pulse cannot sit in 150 to 250 ps at both slow and
       fast, because gate delays move by 1.85 and an rppd RC by 1.54.
     - minor
     - A bias-fed reset delay, which changes the PFD's and the bias's ports.
     - Built (R4-4). pfd bench at every corner and crossing; the slow-cold
       crossing is listed as ``pfd_reset_cold``.
   * - B-3
     - A step of one V-to-I input moves the pair's common level, which kicks
       the stage's own mirror gate line through the tails. At tt a 4 ns
       PFD2 step first slows the ring by 1.6 MHz and then settles with about
       22 ns, so the main ring answers PFD2 about two cycles late and the
       lock run undershoots twice as far as the model.
     - serious
     - Cascoded tails, or the output taken from both drains, with the
       rework of the V-to-I's bias and output copies (R4-2). A filter
       on the gate line cannot use a large resistor, because the mirror
       gates leak about 8.6 pA/um2 at fast.
     - Osc deck with one input stepped, and with the line held, by hand
       (``doc/notes/v2i-common-kick.md``). Open (``v2i_common_kick``); the
       agreement rows stay listed.
   * - B-4
     - The ring's bias charged its low-pass for up to 0.7 ms after enable,
       so the start-up's trim search failed at every corner.
     - serious
     - Timed bypass of the low-pass, search after 150 µs.
     - Model rows ``start_itrim``, ``start_coarse``.

Review of a fix for B-1
-----------------------

One fix for B-1 keeps the architecture and sets the loop where the factor
1 - 1/P becomes an all-pass, k_s r_D = 1/2 (r_D 0.80, code 4, K_t about
7.5 MHz/ns at N = 12). It went to a reader who had no part in it, with the
specification and the plan only. The reader worked it with a continuous-time
loop model (two poles at 13.5 MHz, 40 ns of latency) and found it unsound as
proposed. No circuit was simulated for this review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - P-1
     - k_s r_D = 0.50 is the lower edge of the window that meets row 5 on the
       whole reference (0.498 to 0.630 at a 1.0 MHz crossover). With K_t and
       r_D each within ±10 %, 28 of 81 grid corners fail, for example K_t
       +10 % and r_D +10 % trims to code 3 and peaks 3.7 dB.
     - fatal
     - Aim at k_s r_D about 0.56 (code 4 with r_D about 0.9, K_t about
       6.7 MHz/ns), a fourth gain bit and K_t/f_out within ±5 %.
     - Superseded by R4-1, which moved the loop away from the all-pass
       point instead.
   * - P-2
     - PFD2 sees the reference's falling edge half a period before the main
       loop carries the same phase there, so the transfer is
       L (1 - exp(sT/2)/P)/(1 + L), which adds 0.2 dB of peaking at
       k_s r_D = 0.5.
     - serious
     - Same move to about 0.56. Judge row 5 on the whole reference in the
       model, half-period term included.
     - The model bench modulates the whole reference, so the term is in its
       figures.
   * - P-3
     - The gain trim counts cycles of the step response, one count is worth
       7 to 8 % of loop gain, so codes tie or jump across the window.
     - serious
     - Break ties toward the higher code, or count with finer time.
     - Superseded by R4-1 and R4-5: at k_s r_D about 5 one count is worth one
       code and the response moves by under 1 dB for any landing.
   * - P-4
     - Noise entering at PFD2 grows by 0.625/(k_s r_D); the budget's rss goes
       from 11.3 to 13.6 ps at 0.5, and to 15.3 ps at 0.44.
     - serious
     - At 0.56 the rss is 12.4 ps.
     - Jitter row open on other grounds (``spanlock:spec:jitter``).
   * - P-5
     - One fine trim step of the integrator holds 114 ps of static error at
       k_s r_D = 0.5, over the 100 ps window of the relock and hop rows.
     - minor
     - Halve the fine step.
     - Open.
   * - P-6
     - The fine span becomes about ±9 %, so the V-to-I and main ring ranges
       must be restated.
     - minor
     - Restate them with the DAC's ±16 %.
     - The osc bench's tuning and overlap rows hold with the present V-to-I.
   * - P-7
     - With r_I/r_D = 0.028 the zero sits at f_c/4.5, which adds 0.2 dB of
       peaking.
     - minor
     - r_I/r_D about 0.025.
     - Open. The line bench gives 0.028 to 0.034.

Review of the loop at every corner
----------------------------------

The loop that locked at every corner was reviewed by reading its netlists and
notes, the tt lock waveform, a clean-clone CI rerun and small-signal
calculations of the whole-reference transfer. The plan then moved the loop to
k_s r_D about 5 with a time-amplifying pulse generator (R4-1). Figures in the
last column are schematic or model, from the runs named there, by hand unless
CI is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R4-1
     - With k_s r_D at 0.47 to 0.67 the whole-reference factor
       1 - e^(sT/2)/P swung the response, bandwidth 0.42 to 1.63 MHz and
       peaking up to 2.67 dB, and T/(k_s r_I) of 1.3 us multiplied every
       PFD2-entry source.
     - fatal
     - Pulse generator as a time amplifier (k_s 3.8 to 8.9 over the code),
       r_I/r_D 0.042 to 0.047, K_t/f_out 0.174 %/ns at tt (0.152 slow,
       0.197 fast), crossover 1.4 MHz after trim.
     - Model bench by hand: bandwidth 1.20 to 1.52 MHz and peaking 0.34 dB
       at most at N = 6 and 12 over the three corners. Jitter row still open
       (``spanlock:spec:jitter``, 92.0 ps).
   * - R4-2
     - The main ring's whole current passes through the V-to-I's output
       copies and an unfiltered bias mirror (67 and 116 ps).
     - fatal
     - Long-channel copies and starvers, the V-to-I's bias low-passed.
     - Not built yet (``v2i_noise``, ``bias_noise``). The estimate at tt
       gives 67.5 ps from the V-to-I and filter and 60.3 ps from the other
       bias outputs (model bench, CI run of ``3bb0d2b``).
   * - R4-3
     - CI took 97 minutes and 292 CPU minutes.
     - serious
     - Lock run of 1.4 us at a 50 ps step (100 ps read the main ring's K_t
       a third low), its presets at the same step from settled runs, short
       decks for the pulse generator and PFD parameters.
     - Clean-clone CI run of ``3bb0d2b``: 3,094 s of wall time and 16,488 s
       of CPU, the loop bench 2,189 to 2,418 s a corner (4,750 s, 25,354 s
       and 2,986 to 3,584 s in the run of ``85b53bd``). Over the CPU budget,
       listed as ``dr10_cpu``. The README records each bench's CPU.
   * - R4-4
     - The pulse generator failed at ss 1.14 V -40 °C, the PFD reset was
       under 150 ps at fast, the DAC cascode lost its headroom at ff hot.
     - serious
     - Bias-fed PFD reset from 8 copies of a 10 µA line, resistor-held DAC
       cascode, new pulse generator.
     - DAC cascode keeps 111 mV or more at every crossing, PFD reset 155 to
       233 ps at the corners and ff hot (v2i and pfd decks). The pulse
       generator still fails at slow and slow-cold (``pulse_gen_slow``), the
       PFD reset is 258 ps at slow-cold (``pfd_reset_cold``).
   * - R4-5
     - A one-count divider step saturated the loop, so the gain trim's
       counts hardly depended on the code.
     - serious
     - Switched 0.23 ns delay in the divider (``step``), counts from a
       nulled static error.
     - Divider bench: 0.18 to 0.32 ns, both signs within 1.2 ps, at every
       corner and crossing. Model bench prints every code's count at N = 6
       and 12 and fails on a flat or rising count (15.5 down to 7.5 at tt).
       Logic case at K_t ±20 % lands within one code (14 of 14).
   * - R4-6
     - A restart 2 % off wound the ring up and relocked in 3.58 us.
     - serious
     - ``hold`` from ``ring_hold`` while PFD2 is past its span on the side
       the ring pushes, PFD2's side frozen while ``wide2`` is set, the
       centering fast gear armed by a restart, a hop or a held ring out of
       lock.
     - Model bench grid (by hand on the loop bench's parameter files): 45,
       33 and 44 of 48 cases pass at tt, slow and fast (``r4_6_grid``). The
       gain trim clamps at its ends (``gain_end``) and the centering fast
       gear ends after eight steps, halving at each re-arm. Relock 1.44,
       2.36 and 1.22 us, worst hop 0.74, 1.00 and 0.64 us.
   * - R4-7
     - The pulse generator's budget contradicted itself and late pulses
       could reach the line's handover.
     - serious
     - Each output starts with its input and ends by a window.
     - pulse_gen bench: latest end 6.3 ns at tt, 5.05 to 7.99 ns over the
       crossings (``pulse_gen_window``). Reset-width outputs 2.82 ns at code
       7 (``pulse_gen_reset_width``).
   * - R4-8
     - A separate step bench would repeat the block runs.
     - serious
     - The frequency step runs in the loop bench's transistor run, 0.8 us
       after the ring start, with the model beside it.
     - ``loop.frequency_step_error_pct`` 24.1, 136 and 178 % at tt, slow
       and fast, phase step 43.5, 55.5 and 42.6 % (loop bench, CI run of
       ``3bb0d2b``), listed as ``spanlock:spec:model_phase_step`` and
       ``spanlock:spec:model_frequency_step``. The V-to-I's common-level
       kick (B-3) is not in the model.

Changes to the plan made while building
---------------------------------------

These changes came out of the block work and were not reviewed by anyone
outside it yet.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - change
     - reason
   * - Six fine trim bits (``fine5`` to ``fine0``) in place of five
     - R2-1, so that the fine range spans about two coarse steps and the
       tracker can carry into the coarse trim.
   * - The delay line has nine starved stages and one plain inverter
     - Fewer devices for the simulation budget; its delay still equals one
       ring period within 3 % at the three corners.
   * - The bias block has its own enable pin on the top (``bias_en``)
     - The bias must keep running through standby, or the integrating ring's
       mirrors settle for hundreds of nanoseconds after every restart and the
       first delayed edges arrive nanoseconds late.
   * - The divider reads its ratio during the count, within four clock
       cycles of an output rising edge
     - Ratio latches did not fit the device budget of the lock run.
   * - A reference input buffer (``ref_buffer``) gives both PFDs their edges
     - PFD2 needs the inverted reference, and both detectors need equal edges.
   * - A series RC (about 115k and 0.5 pF) at the drain of the V-to-I's DAC
       reference
     - The reference loop (follower into the gates of 2252 DAC units and
       back through the cascode) oscillated near 32 MHz at every corner,
       which rippled the main ring by 0.1 % and, sampled at 50 MHz, rang the
       closed loop with a period of about three reference cycles
       (``doc/notes/v2i-reference-oscillation.md``).
