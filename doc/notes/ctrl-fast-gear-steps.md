# ctrl: centering fast gear ran on while the pull-in unwound

At the slow corner both wakes from standby took longer than 3 µs (3.16 µs with the main ring 2 % fast and 3.84 µs with it 2 % slow, model bench's controller run, slow parameter file, Verilator, by hand). The trace of the fast wake (`+trace`, with the main phase error taken from the edges file) shows why. The main phase error peaked at -3.8 ns only four steps into the gear, with the code at 961. From there the ring ran slow enough, and the rest of the pull-in was the main loop unwinding that phase. PFD2 stayed beyond `wide2` the whole time, held near 6.8 ns by the main error through the line whatever the code does. The gear kept stepping 4 LSB a cycle for another 24 cycles and stopped at 865, while the code on which the loop settles is 917. The held ring then armed the gear again the other way, and the main error swung to +4 ns before it came back. In the slow wake the first arming ended (16 clear cycles) before PFD2 reached `wide2`, so the held ring armed it at the full step, and it went from 917 to 1,021 against a settled code of 957.

`wide2` cannot tell the phase of the pull-in from a centering error while the main error is large, so the gear now ends after 8 steps and halves its step, and a held ring arms it again with the smaller step (`FAST_STEPS` in `center_track`). Its travel is 32, 16 and 8 LSB and then half an LSB a cycle, and each step falls as the main loop unwinds. The halving at each reversal is kept. The model bench's own wake sequence runs the same module, so the same rule applies there.

| parameter file | relock fast / slow before (µs) | after (µs) | worst hop after (µs) |
|---|---|---|---|
| tt | 1.82 / 1.68 | 1.36 / 1.40 | 0.72 |
| slow | 3.16 / 3.84 | 1.18 / 2.40 | 1.04 |
| fast | 1.20 / 1.36 | 1.26 / 1.08 | 0.64 |

We also tried 6, 10, 12 and 16 steps before each halving and a floor of one LSB (model bench's controller run, slow file). Six steps gave 1.68 and 2.38 µs and ten gave 1.86 and 2.54 µs. With 12 steps the hop from 9 to 7 took 3.16 µs, and with 16 steps 12 hops took longer than 3 µs (worst 5.34 µs). The one-LSB floor gave 1.90 and 2.64 µs.

The falling series reaches about 56 LSB (0.9 %) before its floor. At slow with K_t × 0.8 and a restart 2 % slow, the R4-6 cases need about 88 LSB, so the last 30 LSB come at half an LSB a cycle and those cases do not settle within the run (the note on R4-6 at low K_t has the figures).
