# ctrl: gain target left from the stand-in

The controller's gain target was 12 cycles, which came from the first stand-in core. Around the model with the tt block figures (centering span set to ±16 %, the rest as measured) a one-count step takes 18 cycles at code 4, 16 at code 5 and 12.5 at code 7, so the walk ran past code 7 and set `gain_failed`. Code 5 gives the 1 MHz crossover at both ratios, so the target is now 16 cycles, the model's `gain_target_nN_cycles` at that code. The logic bench around the model now runs with this default. Only the stand-in keeps its own 18, because its loop gain is not the model's.
