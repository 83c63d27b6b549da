# model: centering fast gear at 0.25 % a cycle rings

The R4-6 cases need the centering tracker's fast gear, because a restart error of 2 % lies beyond the ±1.2 % fine span. We first gave the model bench's own wake sequence the fast gear of the architecture: while `wide2` is set, the centering code steps by 0.25 % of the band frequency (16 LSB at ±16 % span) each reference cycle against `lead2`, and the gear ends once `wide2` has stayed clear for 16 cycles. On the example parameter file at N = 12 and code 3, a wake with the main ring 2 % fast never settled. The loop's own ringing takes PFD2 past 5 ns on both sides, so the gear stepped the code down and back up by 30 to 60 LSB each half swing, and the phase error grew to ±3 ns and cycle-slipped. Without the anti-windup it went to ±9 ns.

The same wake with smaller steps (model, core testbench by hand, example file, hold on):

| step a cycle | settled | largest PFD2 pulse |
|---|---|---|
| 1 LSB (0.016 %) | never | 20 ns |
| 2 LSB (0.031 %) | 1.68 µs | 8.6 ns |
| 4 LSB (0.063 %) | 1.42 µs | 6.3 ns |
| 8 LSB (0.125 %) | 1.50 µs | 6.3 ns |
| 16 LSB (0.25 %) | never | 20 ns |

With the anti-windup off, none of these settled. The model bench's own sequence now steps by 0.0625 % a cycle (`CENTER_FAST_PCT`). The controller's fast gear is the one that counts, and it should use a step of about 0.06 to 0.12 % a cycle rather than 0.25 %.

The controller's fast gear now uses 4 LSB a cycle, and the model bench runs the controller's own `center_track` instead of a copy of the rule.
