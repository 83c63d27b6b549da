# v2i: centering span short at fast and hot with the low supply

At ff, 1.14 V and 125 C with bcs passives the centering code moves the band nearest 600 MHz by -19.7 and +11.3 % at zero PFD2 offset (osc deck by hand, schematic), against the ±16 % that the architecture budgets. With ss transistors and bcs passives the upper side is +15.5 %, just short. tt gives -26.8 and +22.3 %.

The cause at ff and 125 C is the DAC cascode described in `v2i-floor-hot.md`, made worse by the low supply. `vcas` is at 0.26 V and the `dac` node at 38 mV with code 2047, so the units are out of saturation and the top half of the code adds 18 % of current instead of 32 % (v2i deck and v2i headroom deck by hand). In the same runs the copy device Mnm falls 51 mV into triode at the far end of the input span, while the oscillator gain at that crossing is still 5 % above tt. The ss and bcs crossing loses its span in the ring instead. The DAC still adds 30 % of current there, but the bcs rppd gives the ring about a quarter more current than at slow, and its frequency then follows the current as about I^0.56 against I^0.63 at slow.

The band plan still holds at both crossings. The bands nearest 300 and 600 MHz reach both targets at zero offset (276 to 384 MHz and 470 to 651 MHz at ff and 125 C), and the largest band step there is 7.3 %, so half a step and the 3.7 % drift of the fast corner fit inside +11.3 %. What is lost is the margin for drift after calibration. We left the DAC as it is. The fix is the one already proposed for the floor, a cascode bias that holds `dac` above about 0.15 V at 125 C, which needs the bias mix retuned for drift.
