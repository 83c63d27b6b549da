# model: a spurious divider edge under Verilator

In the first comparison of the two simulators the lock case counted the same edges but settled in 0.90 µs under Icarus and 0.58 µs under Verilator. Verilator ran the main ring's `always @(toggles)` block once at time zero, so `outp` sat high before `en` rose, and `div_clk = en & outp` gave the divider one extra clock at the start. Each oscillator now ignores its toggle counter while it is still zero, and both simulators settle at the same edge.
