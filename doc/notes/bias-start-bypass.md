# Cold start failed the integrator trim search

Written with `CTRL.enable` and the supply up, the sequencer raised `bias_en`, waited 500 reference cycles (10 µs) and then searched the integrating ring's coarse trim by counting the free-running ring. The ring and line bias reach the ring through the bias block's low-pass (six 25 µm series devices into 4.4 pF, corner 0.8 to 2.5 kHz), and that filter had no start-up path. Even from the bias-off operating point, where the filter still held some charge, the ring's bias current came within 1 % of settled only 403 µs (tt), 704 µs (slow) and 243 µs (fast) after enable (bias bench by hand). The search therefore ran the ring slow, kept bits it should have dropped, and ended far from its settled code. None of our benches saw it, because the model's bias gave every sink its full current at once, the logic bench's stand-in took the bias as settled after 5 µs, and the transistor loop starts with the bias running.

The model bench now plays back the bias start-up measured at the corner (`benches/bias_start.sp`, from drained nodes and from the bias-off operating point) and runs the start-up's search from enable, against the same search with the bias settled. On the old bias and sequencer (model by hand, start-up tables from the schematic):

| corner | drained | bias off | settled |
|---|---|---|---|
| tt | 240, `itrim_failed` | 240 | 82 |
| slow | 255 | 255 | 137 |
| fast | 224, `itrim_failed` | 224, `itrim_failed` | 48 |

## Fix

A timer in the bias shorts the low-pass through a transmission gate for the first 25 to 80 µs after the core starts, and the sequencer waits 150 µs (`BIAS_CYCLES` 7500) before the search. With the gate closed the capacitor charges from the mix node within a microsecond. While `en` is low the gate is closed too, so a bias that was off always starts from the same drained filter.

Three things went wrong on the way, each found by hand with the start-up deck:

- A first timer of about 3 µs released the gate while the core was still ringing by ±2 mV at fast, which left the filtered node 1.2 mV off and the ring bias 0.4 % high, decaying with the filter's own time constant. The timer now runs for tens of microseconds, past that ringing.
- At ff and 125 °C the timer's reset device (0.15/1 µm) leaked more than the timer's 4 nA, so the gate never opened and the filter stayed bypassed. The reset device is now 4 µm long, the timer current about 8 nA and the timer capacitor a 0.68 pF cap_cmim.
- The operating point of the line's deck failed at fast with one of the intermediate versions, and we added a keeper on the timer node (a PMOS gated by the inverter's output). That latch then broke the operating point of one of the loop bench's trim-lock decks at fast in the clean-clone CI run of `057e712`. The keeper is gone. Without it the timer node still sits at vdd through the timer's own PMOS in triode, and the transient operating point of all 387 decks of that CI run, and of the line's deck that had failed, converges (each deck run to its first time point by hand).

## Result

Bias bench by hand on the fixed bias: the ring sink is within 0.1 % of settled 38 µs (tt), 166 µs (slow) and 63 µs (fast) after enable, against 658, 1,159 and 392 µs before. The filter corner (1.43, 0.80 and 2.45 kHz) and the sink noise at 1 and 10 kHz did not move, and the sink current's drift from -40 to 125 °C moved from 1.31, -0.63 and 3.80 % to 1.49, -0.46 and 3.98 %. The switched-off gate's leakage at 125 °C is the likely cause, which we did not isolate. The jitter script by hand at tt with its own presets gave 321.7 ps on the fixed bias against 321.9 ps before. The osc bench by hand at fast read the main ring's drift at +4.34 % against +3.99 % on the earlier bias in the same session, from a frequency at 125 °C 0.33 % higher, although the bias's V-to-I output at 125 °C is the same to six digits. The main ring's switched-out band plates, which float at fast and follow the operating point (`main_ring_bank_history`), are the likely cause, which we did not isolate. At slow the integrating ring's drift read -1.61 %, against -1.48 % in an earlier session's run.

The model's start-up search now lands on the settled code with no flag at tt, slow and fast (82, 137 and 48) from both starts, and at the crossings ss -40 °C, ff 125 °C at 1.26 and 1.14 V, tt -40 and 125 °C, ss with bcs passives and ff with wcs passives, each on the start-up deck at the crossing and the ring parameters of its corner. There the ring bias is within 0.11 % of settled when the search starts. The whole calibration from enable takes 2.46, 2.63 and 2.85 ms in the model at tt, slow and fast by hand, and 2.46, 2.64 and 2.91 ms in the clean-clone CI run of `205d668`, where the start-up rows held at every corner and the jitter estimate read 97.5 ps against 97.8 ps before. In the clean-clone CI run of `3bb0d2b`, after the later fixes to the loop bench and the block parameters, the calibration took 2.47, 2.29 and 2.84 ms, the start-up rows held and the jitter estimate read 92.0 ps.
