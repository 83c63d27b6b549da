# Coincident su and sd pulses did not cancel

The first line had a main leg of 0.28, an sd leg of 0.72 and an su leg of 0.6 of the ring starver, chosen to give r_D = 0.5 in both directions. With su and sd high together the stage current fell to 0.88 of nominal, so the PFD's minimum pulses moved every edge in transit. The su and sd legs are now equal (0.58 each, main 0.42), which keeps the current unchanged while both are high, at the cost of a small difference between the two directions.
