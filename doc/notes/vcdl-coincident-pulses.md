# Coincident su and sd pulses did not cancel

The first line had a main leg of 0.28, an sd leg of 0.72 and an su leg of 0.6 of the ring starver, chosen to give r_D = 0.5 in both directions. With su and sd high together the stage current fell to 0.88 of nominal, so the PFD's minimum pulses moved every edge in transit. Equal su and sd legs fixed that. The present line steers at the bias node, where the two cannot cancel exactly, and a coincident 0.2 ns pair moves the edge by about -38 ps at typical.
The per-stage line that replaced it cancels overlapping pulses in its steering logic (see vcdl-reverse-starver.md).
