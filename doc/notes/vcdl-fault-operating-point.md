# vcdl: no operating point at fast with the steering legs four times wide

With the planted steering-width slip applied to a copy of the circuits, the vcdl deck stopped before its first time point at fast (`Transient op failed, timestep too small`, trim 48 and fine 29, by hand, schematic). Dynamic gmin stepping, true gmin stepping and source stepping all failed, and Newton ended on NaN in every node of the bias block. The clean circuits converge at every corner.

The lock deck's cure, `rshunt=1e12`, let the patched deck converge, but on the clean deck at tt (trim 82, fine 43) it moved the ring by 230 ppm, r_I of the dn pulses by 3.2 % and the line shares by 0.5 %. The integrating ring has nodes that only hold charge, where a picoampere is not negligible.

At fast the same shunt moved r_I of the dn pulses by 3.4 %, and on the patched copy it read r_I of 0.20 (su) and 0.14 (sd) where a weaker shunt reads 0.17 and 0.12.

The deck now has `rshunt=1e15`. The patched copy converges at fast (1e13 and 1e14 converge as well) and reads r_I of 0.167 (su) and 0.115 (sd), 3.3 and 3.0 times the 0.050 and 0.038 of the clean deck without a shunt. On the clean deck at tt the figures move by at most 0.2 % (r_I of the su pulses, about 0.3 ps on the spans it comes from), and the ring by 6 ppm, which is the size of the step-to-step noise of the run.
