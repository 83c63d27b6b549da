# ctrl: PFD2's side past half a period

`lead2` is the reference's falling edge sampled at the delayed ring edge. Once PFD2's offset passes half a period (10 ns) the sample flips, while the tri-state detector keeps driving the same side. The anti-windup (`hold`) and the centering fast gear both used `lead2` for the side, so in a large restart they released the ring and turned the gear round exactly when PFD2 was furthest out. On the model (core testbench by hand, example file, N = 12, code 0, K_t × 0.8, main ring 2 % fast) the gear stepped the code the right way for 8 cycles, then the wrong way for 25, and the loop slipped cycles for good. This is the stall of the six failing R4-6 cases, not the hold itself.

`ring_hold` now gives PFD2's side (`side2`). It is `lead2`, except that it stays frozen from the cycle after `wide2` is set until `wide2` clears. PFD2 cannot cross zero without clearing `wide2`, so the frozen side is right for the whole excursion. Both `hold` and the centering tracker use it.

The fast gear now lives in `center_track` with its arming and end (armed by a restart, ended once `wide2` has stayed clear for 16 cycles), and the model bench's core testbench instantiates the same module next to `ring_hold`. It only moves by the fast gear there, so a preset stays exact. The step is 4 LSB (0.0625 %) a cycle with no halving. At 16 LSB the gear overshoots by several times the restart error, because it sees PFD2's phase and keeps stepping for as long as the phase takes to come back. The halving on reversals was only needed for the 0.5 ns `wide2` of the old regime.

R4-6 grid on the example file (model bench by hand, 48 cases, N = 12):

| variant | cases failing | worst relock | worst PFD2 |
|---|---|---|---|
| before, own gear at 4 LSB | 6 | never | 21.1 ns |
| side held, 4 LSB | 6 | 2.68 µs | 10.16 ns |
| side held, 5 LSB | 6 | 2.64 µs | 10.28 ns |
| side held, 6 LSB | 5 | never | 10.94 ns |
| side held, 8 LSB | 7 | never | 18.2 ns |
| side held, 16 LSB | 29 | never | 20.1 ns |

Every case now relocks within 3 µs. The six that still fail are the K_t × 0.8 cases with 2 % of restart error against the loop's direction of pull (code 0 at +2 %, code 7 at −2 %), and they fail only on PFD2's peak, 8.0 to 10.2 ns against 8 ns. At K_t × 0.8 the fine span needs 14 ns of PFD2 to take 2 %. The proportional path alone puts up to 6.3 ns on PFD2 (7 ns of pulse times r_D) once the main error saturates the pulse generator, and the ring has integrated 3 to 4 ns by the time `hold` acts, two cycles after PFD2 passes 5 ns. We also tried stepping the gear only while the ring pushes outward, a combinational `hold` one cycle earlier, ending the gear only with the main `wide` clear too, and 32 or 64 clear cycles. None brought the peak under 8 ns, and the last three slowed the hops to 3.5 to 5.8 µs.
