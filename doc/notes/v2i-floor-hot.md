# v2i: floor and DAC cascode at fast and 125 C

At ff and 125 C the cascode bias `vcas` falls to 0.27 V, and the `dac` node under Mcas to 55 mV, which is under 2 kT/q. The floor then loses about half of its current (21 to 11 uA) while the DAC units gain about 6 uA (v2i deck by hand, schematic). The main ring's drift at the fast corner has been balanced on that loss. When we cut the floor to 15 uA and took 10 uA from the pair instead, the ring's frequency at 125 C came out 7.3 % above -40 C at fast (osc bench by hand), because the smaller floor lost less. We went back to a 20 uA floor and a 5 uA pair share, which keeps the control current's hot-to-cold ratio within 1 % of the earlier V-to-I at every corner. A cascode bias that holds `dac` above 0.15 V at 125 C would remove this dependence, but the bias mix would then need retuning for the drift.
