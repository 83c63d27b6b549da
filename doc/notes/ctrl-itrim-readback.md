# ctrl: ITRIM read back the dithered fine code

The standby check found the integrator trim changed during standby, although the tracker was stopped. `ITRIM` returned the fine pin, which carries the modulator's dither in its least bit. The register now returns the tracker's held level (integer and fraction), which stays put whenever the tracker is stopped.
