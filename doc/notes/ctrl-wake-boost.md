# ctrl: wake boost took loop transients for a trim error

The wake correction moves the integrator trim by an eighth of a fine step for every cycle with `wide` set. At first it was active after every restart, and a hop's own transient (new band and centering code) or a step of the main ring's frequency then moved the trim by several fine steps. The loop was left with a static error of about 0.2 ns that the slow tracker needed tens of microseconds to remove, so hops missed 100 ps in 5 µs. The boost is now active only after a wake from standby, which is the only restart where the integrating ring can have drifted.
