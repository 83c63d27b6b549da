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

## At the three corners

With the measured parameter files of the present circuits the grid misses 8 cases at tt, 24 at slow and 6 at fast (model bench by hand on each corner's file, without jitter, after the centering gear's halving). Traces of single cases (the core testbench's `+trace` option, Icarus) show three causes.

The first is PFD2's peak beyond 8 ns in cases that relock in time, for example 8.48 ns at tt with code 0, K_t × 0.8 and +2 %, and 9.7 to 10.9 ns at slow with code 7, K_t × 1.2 and +2 %. `hold` stops the ring when PFD2 passes `wide2`, whose threshold is 5.2 ns at tt, 6.1 ns at slow and 4.5 ns at fast. The line's own shift of the edge, r_D times a pulse of up to 7 ns, then comes on top of the held ring's phase while the main phase error is large, so PFD2 reaches half a period. The hold cannot act on the line, so the controller cannot remove this. A `wide2` threshold of about 3 ns would keep the sum under 8 ns. With the slow file's threshold set to 5.0 ns by hand the slow grid missed 12 cases instead of 19 (with a 2 LSB gear, so not the final figure).

The second is a relock that never settles within the 7 µs run, mostly at K_t × 0.8 with 2 % of restart error. The centering gear stops only once `wide2` clears, which is after the main loop has unwound the phase gathered during the pull-in, so the first pass overshoots by 30 to 60 LSB. The halving on each reversal makes the swing die out, but it still takes 3 to 4 µs. A slow tail of the main phase error remains after the centering code has settled (about 1.3 ns falling with a time constant near 1.3 µs at slow, code 0, K_t × 0.8). We did not find its cause.

The third is fast's start-up pulse. At code 0 with -2 % and a start error of +1 ns the first PFD2 pulse is -14.6 ns, which is the DR-6 assertion that fires at fast.

## After the gear's step count

With the fast gear ending after 8 steps and halving its step (see the note on the gear's step count), the grid misses 5 cases at tt, 16 at slow and 5 at fast, and 17 on the tt file with the planted steer-width fault (model bench by hand on each file, without jitter). Every miss at tt is PFD2's peak beyond 8 ns (8.58 to 10.55 ns) in a case that relocks within 2.1 µs, the first cause above, and so are three of the five at fast. The fourth at fast (code 7, K_t × 0.8, +2 %, start +1 ns) relocks in 3.12 µs with a peak of 10.38 ns. At slow, 10 cases miss on the peak alone (8.96 to 11.65 ns, all with +2 % of restart error). The six cases with K_t × 0.8 and -2 % never settle in the run. They need about 88 LSB of centering travel, and the gear's falling series gives about 56 LSB before it reaches half an LSB a cycle, so with code 0 and no start error the code arrives only 2.3 µs after the wake. The main phase error then still drifts from -0.4 to +0.46 ns over the last 1.5 µs with the code fixed, which is the slow tail described above (core testbench's `+trace`, Icarus, slow file, by hand). At fast the case with code 0, K_t × 1.2, -2 % and a start error of +1 ns does not settle after its start-up pulse of -14.6 ns, the third cause above.
