# divider: testbench stopped before the last edge

The first divider testbench run printed `div_ok = 0` although the divider counted correctly. The stop time covered only five and a half output periods, so the sixth falling edge that the bench measures was never reached and its measure failed. The stop time is now derived from the ratio and the changed ratio with two spare clock cycles on top of the sixth high phase.
