# int_ring: hold gates the steering legs at their sources

The ring needs a `hold` input that stops every steering leg while PFD2 is beyond its span (R4-6). A series switch between a leg and nb would leave a node that charges up while the leg is held and dumps into nb when hold falls. The legs already take their current from their own source node, so we gate that node instead. `sup` is su AND NOT hold and sources both su legs, and `sdn` is the NAND of sd and NOT hold and sinks both sd legs, so with hold high every leg keeps its source at the off level and nothing on nb or pb moves. The local gates also carry the small leg currents, so the pulse generator now sees only gate load on `su` as it already did on `sd`.

The int_ring bench shows it with `hold_check=1`, which adds 5 ns pulses on `su` and `sd` with hold high and gear on, then the same pulses with hold and gear low, the first 0.3 ns after hold falls. The figure is the shift of the ring's phase over the two periods that hold the event, less two free periods (int_ring deck by hand, schematic, on trims 88, 152 and 52). A held pulse reads the same as no event, within the 2 ps that the period estimate leaves.

| event | tt | slow | fast |
|---|---|---|---|
| su, 5 ns, hold high, gear on | +0.8 ps | +0.3 ps | -1.7 ps |
| sd, 5 ns, hold high, gear on | -0.2 ps | +0.3 ps | -1.7 ps |
| su, 5 ns, 0.3 ns after hold falls | -237 ps | -178 ps | -284 ps |
| sd, 5 ns, hold low | +198 ps | +159 ps | +200 ps |
| hold rising, no pulse | -0.2 ps | +0.3 ps | +0.3 ps |
| gear rising, no pulse | -60 ps | -55 ps | -105 ps |
| gear falling, no pulse | +27 ps | +16 ps | +53 ps |

The last two rows are not from hold. The gear switches Eu and Ed sit on nb, so each gear edge probably couples their gate charge into nb, and the rising edge speeds the ring up as that would. The first version of the bench switched gear together with hold and read that kick as a held su pulse of -56 ps, so every event now has a window of its own. The architecture expects a step of about 10 ps when the gear switches off. We did not mend the kick.

The isolated 5 ns pulses above read r_I of 0.047 for su and 0.039 for sd at tt, and 0.057 and 0.040 at fast. The shares that the loop uses come from the vcdl bench, where the legs are driven as in lock.
