# model: gain step counted from an edge before the step

The gain-step case marks the step at the divider edge that starts the long or short cycle, so the first reference edge after the mark still carries the error from before the step. With a small negative static error, a step of +1 count "changed sign" on the next edge and counted 1, while the other sign counted 17. The printed target (`gain_target_nN_cycles`) was their mean of 9, about half the controller's own count. The count now waits until the error has taken the step's sign from the second edge on, as the gain trim arms on `lead`, and then counts to the first edge against it. With the tt block figures (centering span set to ±16 %) both signs agree within 3 cycles and the mean is 16 at N = 6 and 16.5 at N = 12 for code 5, against the controller's 16 and 16.1 around the same model.
