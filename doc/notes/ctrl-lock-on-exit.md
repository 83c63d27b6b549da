# ctrl: lock shown for one cycle after leaving run

The lock detector is cleared when the sequencer leaves its run state, but its output is a register, so `locked` stayed high for one cycle into a hop while `busy` was already set. The bench counts any cycle with both. The top now gates `locked` with the sequencer's run state as well.
