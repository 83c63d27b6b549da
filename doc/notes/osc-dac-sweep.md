# osc: the centering DAC sweep missed single codes

The osc bench reads the centering DAC from one DC sweep of the v2i deck over all 2,048 codes. With a step of one code, 330 of the 2,048 points did not converge within 400 iterations and fell back to gmin stepping, and the sweep took 230 to 280 s at tt, a third of the bench. The worst step it reported was not the DAC's own. It sat at single codes whose neighbours stepped the other way by about as much (580 and 581 at -0.25 and +0.28 LSB, 758 and 759, 2016 and 2017), so one code's current was off by about 0.27 LSB.

A sweep with tight tolerances (reltol 1e-6, abstol 1e-15, vntol 1e-9) over codes 576 to 584, 754 to 762, 1020 to 1028 and 2012 to 2020 reads every step in each window the same: +0.016, +0.008, -0.002 and -0.035 LSB of DNL. The DAC is smooth there, and the old figure of 0.28 LSB at code 581 came from the solver.

The v2i deck now sweeps in half-code steps. Between two whole codes each changing bit line moves linearly from its old level to its new one, so a step half-turns a switch instead of flipping it, and only the whole codes are read. The relative tolerance is 1e-5 and a DC step that has not converged after 30 iterations goes to gmin stepping at once. This sweep agrees with the tight one within 2e-5 LSB in all four windows. Inside the bench it takes 113 to 156 s at tt (230 to 300 s before), 69 s at fast (420 s) and 78 s at slow (64 s), and it still falls back to gmin stepping at 281 of its 4,095 points, 191 of them at whole codes that turn on bit 2 or a higher bit.

| sweep (tt, schematic) | worst DNL | at code | `center_lsb_current_ppm` |
|---|---|---|---|
| whole codes, itl2 400 | 0.282 LSB | 581 | 342.853 |
| quarter codes, default reltol, itl2 30 | 0.088 LSB | 1024 | 342.862 |
| half codes, reltol 1e-5, itl2 30 | 0.046 LSB | 1 | 342.852 |

A change of the sweep moves `center_dnl_lsb` and `center_dnl_code` by far more than 0.3 %, because the old values were the solver's. The largest true steps are the first 17, all within 0.001 LSB of each other, so the code of the worst one is not a stable figure.

Two other orders of the bit lines inside a step were worse. Turning the new bit on before the lower bits go off, or after, fell back to gmin stepping at 227 to 232 of 512 points over codes 0 to 255, against 52 for the linear move.
