# ctrl: slowest band out of reach at N = 6, fast corner

Around the model with the fast parameters the calibration stopped at N = 6 with `band_failed` (STATUS 4), before any loop was closed. The slowest band runs at 352 MHz at fast with the control at mid-range and the centering code at 1024, which is 17 % above 300 MHz (300 counts in the 256-cycle window against a tolerance of 20), so no band passed the 8 % check. The main ring does reach 300 MHz there, because its centering DAC spans -27 % at fast, but the band search only ever tried the stored centering code. Now, when even the nearest band misses by more than 8 %, the sequencer keeps that band and searches the centering code as it searches the coarse trim (binary from the top bit, then one code up, nearest count kept), and the same 8 % check is applied at the code it finds. At fast it finds code 460 for N = 6, which takes 15 % of the DAC's reach and leaves about 12 % for drift. The bank itself still sits high at fast (band 15 at mid-range should be near 0.27 GHz), so the main ring should move its bands down rather than lean on the DAC.
