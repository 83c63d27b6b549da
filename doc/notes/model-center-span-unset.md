# model: centering span read at code 1024

The tt parameter file gave a centering span of 0.0063 % on both sides, so the centering tracker could not move the main ring, ran to a range end and never saw `lead2` toggle, and calibration stopped with `band_failed` and `center_end` (STATUS 36) at N = 6. The span was never measured. `scripts/params.py` passes `center=0` and `center=2047` to the osc deck, whose points take `center_a` to `center_d`, and `sim.write_deck` adds an unknown name as a new `.param` line without a word, so both runs stayed at code 1024. The two values are just the difference between runs with different time steps. The osc runs must set `center_a` (drift.py passes `center` the same way, harmlessly at 1024). With the span set to the architecture's ±16 % and every other figure as measured, the controller calibrates at every ratio.
