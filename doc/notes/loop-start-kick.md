# Lock run started with a kick instead of a 2 ns phase step

The lock run released the main PFD at 110 ns, while the divider was still held in reset. The reference edge at 120 ns then set UP, and nothing reset it until the first divider edge at about 142 ns. At tt this gave a 21.5 ns UP pulse, an 18.4 ns steering pulse and an 8.3 ns UP2, which is beyond PFD2's ±7 ns, so the settling figures measured a kick and not the intended phase step. We now release the main PFD at 130 ns, on the reference falling edge before the first divider edge, as the controller does when it leaves standby. The bench measures the width of the first UP or DN pulse from the waveform (`first_pulse_ns`) and exits non-zero when it is over 3 ns.

The start error itself was 1.58 ns at tt, 1.30 ns at fast and 0.86 ns at slow instead of 2 ns. The divider's first edge comes a fixed number of its clock cycles after the reset is released, but the release falls at an unknown phase of that clock. The bench now runs the deck once up to 145 ns and measures where the first divider edge lands. It then moves the main ring's enable and the divider's release by the difference, so the divider clock keeps its phase against the release and the first edge lands 2 ns after the reference edge. Nothing else in the sequence moves. The short run costs about 4 % of the lock run's CPU.

| corner | start error of the short run | start error after the shift | first pulse |
|---|---|---|---|
| tt | 1.30 ns | 2.00 ns | 2.18 ns |
| slow | 0.57 ns | 2.01 ns | 2.27 ns |
| fast | 1.18 ns | 1.94 ns | 2.07 ns |

The tt row comes from the whole lock run by hand. The slow and fast rows come from the same deck stopped at 150 ns, by hand, with the band nearest 0.6 GHz and the tt trims, which is enough for the start because the integrating ring has not acted yet. The first pulse is the 2 ns error plus the detector's reset delay.
