# ctrl: gear held for 51 cycles

The gear was cleared when the restart counter reached 50, one cycle after the fiftieth reference period, so it stayed on for 1.02 µs. It is now cleared on the edge that ends the fiftieth period, and the bench checks exactly 1 µs from `run`.
