# model: R4-6 wake fails at K_t -20 % with 2 % restart error

The model bench runs the R4-6 grid at N = 12 from its own wake sequence, with `rtl/ring_hold.sv` acting and the centering fast gear at 0.0625 % a cycle. The grid covers restart errors of ±1 and ±2 %, start errors of 0 and ±1 ns, codes 0 and 7, and K_t at 0.8 and 1.2 times the file's value. Each case must settle to 100 ps within 3 µs with every PFD2 pulse under 8 ns. On the example parameter file (model bench by hand, `--no-ctrl`), 42 of 48 cases pass and every case at K_t × 1.2 passes. The six that fail all have K_t at 0.8 and 2 % of restart error:

| code | restart | start | relock | largest PFD2 pulse |
|---|---|---|---|---|
| 0 | +2 % | -1 ns | never | 21.1 ns |
| 0 | +2 % | 0 | never | 20.3 ns |
| 0 | +2 % | +1 ns | 1.98 µs | 9.8 ns |
| 7 | -2 % | -1 ns | 1.98 µs | 8.9 ns |
| 7 | -2 % | 0 | 2.10 µs | 8.0 ns |
| 7 | -2 % | +1 ns | 1.88 µs | 9.3 ns |

At K_t × 0.8 the 5 ns threshold of `wide2` covers only ±0.7 % of frequency, and `ring_hold` stops the integrating ring as soon as PFD2 passes it on the side that the ring is pushing. The ring then cannot take PFD2 to the 7 ns edge of the span, so the centering gear has to carry the rest of the 2 %. When the gear ends (16 clear cycles) with PFD2 between 5 and 7 ns, the loop stalls: the ring is held, the phase error ramps, and the divider slips cycles. The same stall stops the DR-2 cases, which hold PFD2 at ±7 ns, so those run without the anti-windup.

Holding only while PFD2 is beyond the span itself, or keeping the fast gear armed while `hold` is asserted, are the fixes to try in the controller.

The stall itself came from `lead2` reading the wrong side once PFD2 passed half a period, not from the hold. With PFD2's side frozen through `wide2` every case relocks within 3 µs, and the six cases above fail only on PFD2's peak (8.0 to 10.2 ns). The note on PFD2's side has the figures.
