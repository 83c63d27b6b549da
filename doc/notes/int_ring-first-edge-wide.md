# Wide first stage made the first edge early at fast

With every ring stage at twice the inverter width, the first rising edge after `run` came 0.28 ns early at fast while typical and slow stayed within 0.1 ns. Stage 1 switched about 0.5 ns sooner from the stopped state than from a ring node ramp, and more so with the wide devices. A longer run RC only moved slow late faster than it moved fast (rppd of 20 µm gave +0.78 ns at slow and +0.11 ns at fast). Stage 1 now keeps the narrow devices and the run low-pass is a 6 µm rppd with a 7 µm cmim, which gives 0.00 ns at typical, +0.03 ns at slow and -0.11 ns at fast.
