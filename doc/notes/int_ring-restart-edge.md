# First edge after run came early

The first rising edge at `out` came 0.4 ns before half a period. A fast `run` edge starts stage 1 sooner than the slow ramp of a ring node would, and the output buffer does not make up for it. A starved inverter at half the stage current now sits in the `run` path, so the added delay scales with the trimmed current, and the error at typical is under 0.1 ns.
