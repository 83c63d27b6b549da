# v2i: K_t read 11 % high after a 15 ns settle

The osc bench counts its cycles 15 ns after `en`, which held every point within about 0.3 % of its running frequency. With the fine span down to ±1.2 % that is no longer enough. At ff, 1.14 V and 125 C the three gain points read 791.6, 779.7 and 798.9 MHz after 15 ns and 786.2, 777.1 and 794.5 MHz after 150 ns, so K_t came out 11 % high and the two halves of the span unequal (osc deck by hand at band 3, schematic).

Part of the shift came from the V-to-I. Once the ring runs, its ripple on `vcas` moves the running frequency by about 1 % at tt, and with nothing else on `vcas` that took about 40 ns to settle. A 0.5 pF cap_cmim on `vcas` cut the error after 15 ns from 0.95 to 0.37 % at tt. A cap across the follower's level shift helped less (0.85 %) and was left out. The gain and centering points of the osc bench now wait 60 ns, which reads within 0.1 % of a 150 ns wait at tt and at ff 125 C, and the mid point of the gain is taken in the same run as its ±7 ns points. The band points keep 15 ns, because the tuning rows have margins of several percent.
