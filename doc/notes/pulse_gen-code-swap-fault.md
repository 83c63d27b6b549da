# pulse_gen: the code-swap fault never reached the model

The planted swap of the gates of the code0 and code2 switches in the width DAC turns code 1 into code 4, code 3 into code 6 and back. The model bench, though, measures the generator only at code 5 (binary 101), where both swapped gates are high, and the line's testbench drives it at code 5 too. With the patch in, the model bench at tt wrote the same parameter file and printed the same figures to every digit (relock 1.66 µs, hop 1.96 µs), because the patched netlist is the same circuit at that code. The model takes k_s as (code+1)/8 times the gain found at code 5, so no slip in the generator's code wiring can move a model row, and the controller's gain trim never comes into it. The patch also no longer applied after the size comments were added to the file. We removed it and planted the model fault in the integrating ring instead (`int_ring-sd-leg-fault.md`).
