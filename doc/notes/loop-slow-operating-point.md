# Lock run: no operating point at slow after the V-to-I's damping RC

Once the series RC went onto the V-to-I's DAC reference, the lock deck's alignment run at slow stopped before its first time point (`Transient op failed, timestep too small`, loop bench by hand). Newton iteration from the default start no longer converged, and dynamic gmin stepping failed. With `noopiter` the operating point converged, but on a state that drew 0.82 mA from the supply against 1.51 mA before the change, so the bias or the V-to-I sat on another branch. More DC iterations with more gmin and source steps failed outright.

A 1 TΩ shunt from every node to ground (`rshunt=1e12` in the lock deck's options) lets Newton converge on the right state: 1.511 mA at t = 0, against 1.510 mA before the change. The shunt carries at most 1.2 pA per node, which moves the bias filter node by about 24 µV, far below anything the deck measures. The block decks, whose operating points still converge at every corner, run without it. The runs by hand at tt and fast that the README quotes were made just before the shunt went in, and the CI run includes it.
