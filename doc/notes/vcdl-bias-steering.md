# Line steering lags on the PMOS side

To save devices, the line no longer has steering legs in every stage. `su` and `sd` act on the shared bias node nb, and the PMOS side follows through Nmp and pb. With su copying a third of pb into nb, r_D for su was only 0.24 at typical against 0.49 for sd. A probe showed nb moving 25 mV within the 2 ns pulse while pb moved 2 mV, so only the NMOS half of the stages was steered. The su copy was raised to 0.6 of pb, which gives r_D of 0.43 for su and 0.49 for sd at typical with 2 ns pulses. The step still depends on which stage the edge is in, and with 6 ns pulses r_D fell to 0.32 and 0.37, so this is not fixed yet.
The line was later given per-stage steering, with sd stopping the starvers and su switching in a second pair (see vcdl-pulse-gen-shares.md), so the bias nodes no longer carry the steering.
