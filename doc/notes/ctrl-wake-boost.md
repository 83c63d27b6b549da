# ctrl: wake boost took loop transients for a trim error

The wake correction moves the integrator trim by an eighth of a fine step for every cycle with `wide` set. At first it was active from the fourth cycle after every restart. A hop's own transient, or the pull-in after the main ring drifted 2 % in standby, sets `wide` for many cycles while the ring's trim is still right, so the boost moved the trim by several fine steps. The loop was then left with a static error of 0.07 to 0.4 ns that the slow tracker needed tens of microseconds to remove, and hops and main-ring wakes missed 100 ps within their time. The boost now acts only after a wake from standby and only from the end of the 1 µs gear, when the pull-in is over. The trim also runs in its fast gear for 1024 cycles after every restart to remove what is left. A wake after a 2 % main-ring step now settles in 1.8 to 2.3 µs with under 10 ps left (stand-in).
