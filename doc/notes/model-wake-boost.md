# model: the wake correction acts on the restart's own pull-in

With the controller around the model (`ctrl_core_tb`, `tests/cases/model_params_example.txt`, hand-written, Verilator), every wake and hop left a different static phase error: 384 ps after a wake with the main ring 2 % fast, 45 ps at 2 % slow and 557 ps after the hops, against 137 ps before standby. The same run with the wake correction switched off (`WAKE_FROM` beyond reach) kept 133 to 137 ps through every wake and hop, so the correction is the cause. It moves the integrator trim on every cycle with `wide` set after a restart, and the pull-in from a restart sets `wide` for many cycles whatever the ring did in standby. The trim then sits several fine steps off and the slow tracker needs tens of microseconds to bring it back. The correction should wait until the pull-in is over, or act on the static part of the error only. This belongs to the controller and is passed on rather than mended here.
