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
     - Open. Needs the jitter script of the model bench and the ring's phase
       noise. First-cut ring power is recorded in the README.
   * - DR-2
     - With PFD2 on the reference rising edge, the hand-over between edges in
       the line falls under the steering pulses, so a line 5 % short or long
       loses or doubles the proportional path.
     - fatal
     - PFD2 compares on the reference falling edge, half a period away from
       the pulses.
     - vcdl bench prints D/T: D/T = 1.029 at tt, 1.012 slow, 1.025 fast (``benches/vcdl.sp`` by hand, schematic); the loop bench prints it again at each corner as ``loop.d_over_t``. The model runs at D = 0.9T and
       1.1T wait for the model.
   * - DR-3
     - In a noiseless run ``lead`` keeps one sign while a static error
       remains, so a lock rule on sign runs never fires and a tracker that
       starts only in lock never starts.
     - fatal
     - The tracker runs from the first closed-loop state on. Lock is the exact
       divider count over four windows and a clear ``wide`` flag.
     - Tracker and modulator built (``rtl/int_trim.sv``, Icarus bench). The
       lock detector and its logic bench case wait for the controller.
   * - DR-4
     - Gain trim counts cycles to the first sign change of ``lead``. A static
       error of 200 ps biases the count by 10 %.
     - serious
     - Gain trim starts only after the tracker has converged.
     - Open, waits for the gain-trim logic and the model.
   * - DR-5
     - Dithering a 0.25 % trim step moves the ring phase 50 ps a cycle, so
       fractions near an integer give 100 to 250 ps of phase wander.
     - serious
     - Fine steps of 1/32 coarse step (about 80 ppm) and only the finest bit
       dithered.
     - Modulator built and checked in the Icarus bench and through d_cosim.
       The fraction sweep waits for the model.
   * - DR-6
     - On leaving standby PFD2 sees an unpaired reference edge and latches,
       which kicks the loop by 7 to 12 ns.
     - serious
     - PFD2 is held in reset until just before the first delayed ring edge.
     - The lock run uses this sequence (PFD2 released 25 ns after the ring
       start, 5 ns before its first delayed edge). The model assertion waits
       for the model.
   * - DR-7
     - Relock from a mid-range restart is limited by the slow root near the
       zero, 2.8 to 3.2 µs against a 3 µs limit.
     - serious
     - A ``gear`` leg doubles r_I for the first microsecond.
     - int_ring bench prints the first-edge time and r_I with and without
       gear: first edge 9.957 ns after ``run`` at tt (error -0.043 ns), -0.063 ns slow, -0.115 ns fast; r_I 0.0161 and 0.0321 with gear at tt (``benches/int_ring.sp`` by hand, schematic). The relock row waits for the model.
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
     - The check of L(s) against a step transient waits for the model.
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
     - Not built. Waits for the standby controller and the model relock run
       with temperature and supply changed in standby.
   * - R2-3
     - ``wide`` defined as UP or DN still high 0.5 ns after the reference
       edge misses a divider edge that leads by nanoseconds.
     - serious
     - ``wide`` is set when the UP or DN pulse is longer than 0.5 ns,
       whichever edge came first.
     - pfd bench at ±3 ns: wide set for +3 ns and -3 ns, lead follows the sign (``benches/pfd.sp`` at tt, slow and fast, schematic). Lock detection with both signs of
       error waits for the controller.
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
     - Not built. Waits for the controller.
   * - R2-6
     - In standby the main PFD is not reset, so it wakes with UP set and a
       band that starts fast slips a cycle.
     - serious
     - The main PFD is held in reset during standby and coarse trim and is
       released on a reference falling edge before the first divider edge.
     - The lock run releases the main PFD this way. The relock runs with
       fast and slow bands wait for the model.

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
