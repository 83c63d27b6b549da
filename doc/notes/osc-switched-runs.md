# osc: a running ring does not give the restarted readings

To save the ring's 15 ns start at every point, we tried keeping the ring running in one transient and switching the band or the control point with PWL sources (osc deck edited by hand, tt, schematic). Neither switch reads what a fresh start reads, so every point of the osc bench still starts the ring from its own operating point.

Band switch. Going from band 15 down to band 0 at mid code switches one bank unit out at each step. The frequency settled within two or three cycles of each switch, but 0.03 to 0.73 % below a fresh start in the same band (band 2 read 0.73 % low, band 0 0.60 %, band 8 0.36 %), and the gap did not shrink over twelve cycles. The switched-out units keep the bottom-plate level they had while on, as the units switched in did in `buffer-band-switch.md`.

Control switch. At band 8, a step from (1024, 0 ns) to (2047, +7 ns) lowered `nr`, the gate of the DAC units, from 0.187 to 0.146 V through the charge of the switched drains. `ictl_p` rose instead of falling and the ring read 49 to 74 % below a fresh start for 20 ns. The reference loop recovers only with its zero near 3 MHz. A step of the PFD2 offset alone, from 0 to -7 ns at band 4 and mid code after a 60 ns start, read up to 1.26 % below a fresh start at -7 ns, about as much as the whole fine step of 1.33 %, and was still 0.65 % below it 33 ns later. Both are longer than the 15 ns start they would replace.

What the bench shares instead is the netlist. One osc_bands deck runs a control point over all sixteen bands, and each band starts the ring from an operating point found from scratch (`osc-restart-history.md`).
