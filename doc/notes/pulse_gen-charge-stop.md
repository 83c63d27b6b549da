# pulse_gen: short inputs left the ramp above its rest level

The ramp is self-referenced. Busy ends when the comparator sees the ramp back at its trip point, and the ramp rests where the charge stopped, which is the trip point plus the charge delivered during the comparator delay. An input only fires cleanly if the ramp ends the input below the trip point, which needs an input longer than that delay divided by (k_s - 1). With the charge stopped by busy, five stages after the ramp crossed (three inverters, a three-input NOR and the busy inverter), the delay was near 0.5 ns. At code 0 every input under about 0.4 ns came out 0.6 ns longer than itself and left the ramp up to 9 mV above its rest, so the following outputs were up to 100 ps short (pulse_gen bench by hand, tt, codes 0 and 1, schematic).

The charge now passes a second PMOS switch driven by the comparator's second stage, so it stops two stages after the crossing, and a bypass driven by the inverted input lets it start with the input. The rest level then stayed within 3 mV over the whole train at codes 0 and 3.
