# v2i: the DAC reference loop oscillated near 32 MHz

The main ring's frequency, read in groups of ten cycles, kept a ripple of about ±0.1 % with a period near 31 ns that did not decay. The run was the osc deck with its first run extended to 300 ns and the bias and V-to-I nodes written, band 4, centering code 1130, 50 ps largest step, at tt by hand (schematic). Averaged over each ring period, every node of the chain moved at 32.4 MHz, but the DAC reference's drain `xr` moved most, 18 mV peak to peak at 20 ns and 32 mV at 260 ns. The follower's output `nfl` moved by half of that, the unit gates `nr` by 1 mV, and the bias nodes by less than 1 µV. So the source is the reference loop itself. The amplitude grew by about 10 % a cycle.

The loop runs from `xr` through the follower `XMfl` and `Xrfl` to `nr`, then through the reference units `XMnr` and the cascode `XMcr` back to `xr`. It has two integrating poles. `xr` is a high-impedance node between the Mpr source and the cascode, and `nr` carries the gates of 2252 units behind about 40k. With about 75 µS of reference gm into a few femtofarads at `xr`, the two poles cross near 34 MHz with almost no phase margin, and the follower and `nrd` take what little is left. This matches the 32 MHz we saw.

It is a circuit oscillation, not a numerical one. The same run with a 25 ps largest step and with `method=gear` gave the same 32.4 MHz and the same growth of `xr` (14.1 mV peak to peak at 10 ns and 30.4 mV at 258 ns, in the same 31 ns windows for all three runs). The ring is not needed to start it. With the ring's `en` tied low and a 10 mV step on vdd at 20 ns, `xr` rang at 32.2 MHz and grew from 53 mV to 149 mV peak to peak over 300 ns. Without any kick the DC point held and nothing moved, which is why the ring's start is what excites it in the osc deck.

We added a series rhigh of about 115k and a 0.5 pF cmim from `xr` to vss (`Xrz`, `XCz`). Above the zero near 3 MHz, `xr` looks resistive, so the loop has a single integrator at its crossover. After the same vdd step, `xr` now falls by 5.5 mV and returns without ringing in about 15 ns. Half the capacitor with twice the resistor was also stable, and we kept the larger pair for margin over the corners.

| osc deck, band 4, code 1130, 50 ps step, tt by hand | before | after |
| --- | --- | --- |
| frequency in groups of 10 cycles, 54 to 290 ns | 596.58 to 598.42 MHz | 597.28 to 597.36 MHz |
| `xr` peak to peak, last third of the run | 31.9 mV | 0.002 mV |
| frequency at 60 ns settling, four cycles | 596.73 MHz | 597.34 MHz |
| K_t over ±50 mV of input | 0.1603 %/ns | 0.1605 %/ns |
| code 0 and code 2047, from mid | -30.57 %, +21.36 % | -30.64 %, +21.08 % |

The figures before the fix were read with the ripple in them, so they scatter by about 0.1 %.

The loop rang at slow and fast too, and the fix holds at both. The table gives the same deck and point, by hand (schematic), from 60 ns to the end of the run.

| corner | before | after |
| --- | --- | --- |
| slow, 50 ps step | `xr` 7 to 8 mV peak to peak at 21.6 MHz, 494.07 to 494.40 MHz | 494.22 to 494.26 MHz |
| fast, 50 ps step | `xr` 14 to 91 mV at 43.2 MHz and growing, 707.3 to 713.5 MHz | 710.37 to 710.61 MHz |
| fast, 25 ps step | not run | 712.18 to 712.28 MHz |

At fast with a 50 ps step the groups still scatter by ±0.017 %, with the bias and V-to-I nodes quiet (`xr` within 1 µV). With a 25 ps step the scatter is gone, so that part is the step's error in the crossing times of the 1.4 ns period.

The frequency level itself does depend on the integration. With a 25 ps step the ring read 0.2 % higher and with gear 0.5 % lower, while the ripple was the same in all three.
