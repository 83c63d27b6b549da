# model: controller gain target outside the counts stopped the bench

With the planted fault that makes the integrating ring's steering legs four times wide, the model bench exited with status 1 and no figure reached signoff. The counts at tt fell to 10.5 to 6 cycles, the controller's targets (11.0 and 10.875 cycles) lay above code 0's count, and the bench counted that as a check that could not run (`bench_errors = 2`). It hid the peaking at N = 12 of 3.7 dB, which the bandwidth rows would have failed on their own.

A target outside the counts or more than one code from the model's is a finding of the design, not a broken check. The bench now prints `gain_target_outside_nN` (0 or 1), `gain_target_gap_nN_codes`, taken from the code where the controller's walk would land (clamped to 0 to 7, as the controller now clamps), and `findings`, and writes one line per finding on stderr starting with `model: finding:`. It exits with status 0 for findings. Counts that do not fall with the code, a missing or garbled input and the two simulators disagreeing still exit with status 1.
