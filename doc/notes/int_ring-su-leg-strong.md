# Ring su leg above its sd leg

Through the pulse generator, the ring read r_I of 0.032 for su against 0.028 for sd at tt, 0.028 against 0.025 at slow and 0.038 against 0.031 at fast (vcdl testbench by hand). With unequal legs the generator's common offset of about 1.7 ns on both channels becomes a net frequency shift of the ring, which the loop can only hold with a static phase error. The su leg and its gear copy are now 12 % narrower (1.38 µm), and the ring reads 0.029 and 0.028 at tt, 0.025 and 0.025 at slow and 0.034 and 0.030 at fast.
