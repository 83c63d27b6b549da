# model: divider step delay under Verilator

The model divider first delayed its output with `out <= #(divider_step_ns) counted` when `step` was high and assigned it directly otherwise. Under Verilator every divider edge came 250 ps late even with `step` low, so the Icarus and Verilator runs of the same lock case differed by one settling edge (0.70 against 0.72 µs) and the agreement check failed. Verilator applied the delay of that assignment to both branches. The divider now has one process for each output edge, each with its own blocking delay, and both simulators give the same edges with and without the step (a 0.25 ns step moves the next divider edge by 249.9 ps in both, core testbench by hand on the example file).
