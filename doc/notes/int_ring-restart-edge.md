# First edge after run came early

The first rising edge at `out` came 0.4 ns before half a period. A fast `run` edge starts stage 1 sooner than the slow ramp of a ring node would, and the output buffer does not make up for it. The first fix was a starved inverter in the `run` path, but it left the fast corner at -0.28 ns and cost six devices. The `run` edge now goes through an rppd and cmim low-pass (5 µm rppd, 8.2 µm cmim), so stage 1 sees a ramp like a ring node. With the real line input as the load, a single 1 µm output inverter put the edge 0.19 ns late, and a 2 µm inverter brought it to -0.04 ns at typical, -0.12 ns at fast and -0.06 ns at slow.
