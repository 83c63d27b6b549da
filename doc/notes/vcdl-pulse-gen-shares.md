# Steering shares fell through the pulse generator

With ideal 200 Ω sources on `su` and `sd` the line read r_D of 0.43 and 0.49, but driven by the transistor pulse generator with the ring's legs on the same nets it gave 0.28 for su and 0.39 for sd, and the ring 0.010 and 0.013. The line's su leg was a PMOS sourced from `su` itself and copied 0.6 of pb, so the generator's 4 µm driver sagged under it, and the ring's small legs on the same net lost most of their gate drive. The line now drives its steering switches from local gates, so the generator sees only gate load on `su` and `sd`, and the vcdl bench measures every share through the generator with both legs loaded.
