# V-to-I: the inputs' common level kicks its bias line

In the tt lock run of the loop bench (by hand, schematic, 50 ps step) the main ring answers PFD2's first pulses about two reference cycles late. PFD2 sits at -4.1 ns from the second cycle on, the filtered difference reaches 143 mV one cycle later, but the ring's mean frequency over that cycle is only 1 MHz up of the 4.3 MHz it settles to. Fitting the ring's frequency, cycle by cycle, to the filtered difference of the same run is best with a further lag of about 25 ns and a delay of 15 ns (0.37 MHz rms left, against 1.06 MHz with no lag).

## Cause

An osc deck at tt (band 4, centering code 1149) with one input stepped by 240 mV, the level of a 4 ns PFD2 offset, shows the ring first slowing by 1.6 MHz for about 15 ns and then rising with a time constant near 22 ns to 3.6 MHz above its start. With the V-to-I's bias line `ib` held by 1 nF the dip is gone and the ring settles within about 5 ns. A step of one input moves the common level of the pair by half of it, the sources follow, and the tails' drain capacitance kicks `ib`, the gate line of every PMOS mirror in the stage. Floor, DAC reference, cascode bias and tails all drop until the diode restores the line.

## What was tried

- A model of it: a first-order lag on the difference and a high-pass of the common level, subtracted, in the model's V-to-I. With values fitted to the tt lock run itself (lag 17 ns, kick 0.93 of the difference gain, 29 ns) the phase-step agreement at tt went from 44.6 % to 14.5 % and the frequency step from 75.0 % to 51.2 % (the model beside the same transistor run, by hand). A block deck with PFD2 trains stepping first one side, then the difference alone, then the common level alone gave lag 11.9 ns, kick 1.02 and 64 ns, and with those the phase step read 34.4 %. One time constant does not describe both the deck's 100 ns plateaus and the lock run's decaying error, so the model was not changed.
- A filter on the mirror's gate line, which would hold the kick on a large capacitor. An inverted PMOS gate leaks about 8.6 pA/um2 at 0.6 V at fast (op by hand), so the 170 um2 of mirror gates behind a resistor of megaohms would drop tens of millivolts. Not built.

## Fix

The coupling has to go in the circuit: tails cascoded, or the output taken from both drains so that the tails' common current cancels. Either changes the stage's headroom and its K_t at every corner, and belongs with the rework of the V-to-I's bias and output copies for flicker (R4-2), so it is listed in `signoff/pending` (`v2i_common_kick`).
