# Lock run: no operating point at slow after the V-to-I's damping RC

Once the series RC went onto the V-to-I's DAC reference, the lock deck's alignment run at slow stopped before its first time point (`Transient op failed, timestep too small`, loop bench by hand). Newton iteration from the default start no longer converged, and dynamic gmin stepping failed. With `noopiter` the operating point converged, but on a state that drew 0.82 mA from the supply against 1.51 mA before the change, so the bias or the V-to-I sat on another branch. More DC iterations with more gmin and source steps failed outright.

A 1 TΩ shunt from every node to ground (`rshunt=1e12` in the lock deck's options) lets Newton converge on the right state: 1.511 mA at t = 0, against 1.510 mA before the change. The shunt carries at most 1.2 pA per node, which moves the bias filter node by about 24 µV, far below anything the deck measures. The block decks, whose operating points still converge at every corner, run without it. The runs by hand at tt and fast that the README quotes were made just before the shunt went in, and the CI run includes it.

## The shunt ran the integrating ring slow at fast

The clean-clone CI run of be4e499 did not lock at fast, and the same bench by hand repeated it exactly (static error 753 ps). Two short runs of the lock deck at fast from the same presets, one with the shunt and one without, saving the steering pulses: with the shunt the integrating ring's edge moved 150 to 240 ps later every cycle, also in cycles where su and sd were equal, so the ring ran about 1.2 % slow. Without the shunt it moved with su as it should and the loop answered the step as at tt. The shunt is not harmless on the ring's high-impedance bias nodes, which the 24 µV estimate above missed. The block parameters' vcdl deck showed the same at a smaller scale (230 ppm on the ring at 1 TΩ, 0.2 % or less at 1,000 TΩ, `vcdl-fault-operating-point.md`).

The lock deck now takes 100 TΩ. Its operating point at slow converged with 100 TΩ and with 1,000 TΩ from generic presets (source stepping, 1.487 mA, as without any shunt), and the loop bench by hand ran at every corner with it (slow locked with 62 ps, tt with 67 ps; at fast the operating point needed source stepping and the loop missed on its centering, `spanlock:spec:lock_corners` in `signoff/pending`).
