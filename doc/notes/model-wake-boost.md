# model: the wake correction acts on the restart's own pull-in

With the controller around the model (`ctrl_core_tb`, the hand-written parameters of `tests/cases/model_params_example.txt`, Verilator), restarts left a different static phase error each time. In the first controller version every wake and hop did so: 384 ps after a wake with the main ring 2 % fast, 45 ps at 2 % slow and 557 ps after the hops, against 137 ps before standby. In the present version the wakes keep 101 ps, but the first hops still end 467 ps (12 to 6) and 374 ps (6 to 7) off, and the error takes about 15 µs and two more hops to come back to 100 ps. With the wake correction switched off (`WAKE_FROM` beyond reach) both versions keep 98 to 137 ps through every wake and hop, so the correction is the cause. It moves the integrator trim on each cycle with `wide` set after a restart, and the pull-in from a restart or hop sets `wide` for many cycles whatever the ring did in standby. The correction should wait until the pull-in is over, or act on the static part of the error only. This belongs to the controller and is passed on rather than mended here.
