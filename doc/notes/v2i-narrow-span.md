# v2i: narrow fine span and its spread over corners and crossings

The loop now wants K_t/f_out near 0.18 %/ns, about a sixth of the 1.04 %/ns the V-to-I gave. We kept the pair, its 20 µA tails and the quarter copy Mnm, and raised the degeneration from 18k to about 170k. With 2/gm now near 2 % of the resistor, the pair's current swing is almost exactly the input difference over the resistor, so the fractional span goes as 1/(R ib) times the main ring's exponent d ln f/d ln I.

The resistor kind then sets the spread. All runs below are the osc deck by hand at band 3, with the osc bench's gain points (mid code, PFD2 offset 0 and ±7 ns, 60 ns settle), schematic. The last column shows where each corner or crossing sits against tt.

| degeneration | tt (%/ns) | slow | fast | ss -40 C | ff 1.14 V 125 C | ss, bcs | ff, wcs |
|---|---|---|---|---|---|---|---|
| 30 % rhigh, 70 % rppd, bias mix 7 and 14 | 0.175 | -14 % | +8 % | +6 % | -8 % | -20 % | +5 % |
| half rhigh, half rppd, bias mix 5 and 17 | 0.173 | -9 % | +12 % | -16 % | +9 % | -9 % | -1 % |

With rppd the ratio to the bias is fixed, and what is left is the ring. Its exponent is lowest hot and with bcs passives (more current, less starved), so slow and ss with bcs passives came out low with mostly rppd. rhigh falls by about a fifth from 27 to 125 C and further than rppd with bcs passives, so half of each evens out the hot and cold ends. An all-rhigh resistor (18k, first cut) had left ss at -40 C 24 % low (`v2i-crossing-cold-gain.md`). The retuned bias mix (`v2i-bias-mix-steering.md`) also raises K_t at 125 C by about 6 %, which was taken into the split.

The span stays linear over ±0.42 V. At tt the control current moves by -1.75 and +1.46 % at ±0.42 V (v2i headroom deck by hand), and the osc deck gives -1.33 and +1.08 % of frequency. The unequal halves come from the ring's exponent over the code, not from the pair, whose current steps stay within 2 % of each other over the sweep.

The final block, with the floor units widened to 2 µm, gave these figures on the osc bench by hand at the corners (schematic). The bench picks the band nearest 600 MHz (N = 12) and nearest 300 MHz (N = 6) at mid code.

| figure | tt | slow | fast |
|---|---|---|---|
| K_t at N = 12 (MHz/ns), band | 1.015, 4 | 0.920, 1 | 1.197, 6 |
| K_t/f_out at N = 12 (%/ns), against tt | 0.174 | 0.152, -12.6 % | 0.197, +12.9 % |
| K_t at N = 6 (MHz/ns), band | 0.510, 14 | 0.463, 11 | 0.675, 15 |
| K_t/f_out at N = 6 (%/ns), against tt | 0.176 | 0.160, -9.1 % | 0.201, +14.5 % |
| fine span at N = 12 | -1.33/+1.11 % | -1.16/+0.98 % | -1.24/+1.52 % |
| centering span | -29.1/+24.2 % | -26.5/+20.0 % | -30.2/+26.2 % |
| tuning range (GHz) | 0.187 to 0.959 | 0.154 to 0.782 | 0.228 to 1.134 |
| least band overlap, largest band step | 65.5 %, 7.5 % | 54.7 %, 8.0 % | 71.4 %, 7.3 % |
| main ring drift, -40 to 125 C | +1.5 % | +0.3 % | +4.5 % |
| DAC worst DNL | 0.28 LSB | 0.16 LSB | 0.51 LSB |
| CPU of the bench | 695 s | 382 s | 723 s |

At the four crossings the same gain and centering points were run by hand on the osc deck through the bench's own functions, at the bands nearest 600 and 300 MHz, without the tuning sweep and the drift (schematic). "Reach" is what codes 0 and 2047 give at zero PFD2 offset.

| crossing | K_t/f_out N = 12 (%/ns), against tt | K_t/f_out N = 6, against tt | centering span N = 12 | reach N = 12, N = 6 (MHz) |
|---|---|---|---|---|
| ss 1.14 V -40 C, wcs | 0.142, -18.8 % | 0.153, -13.1 % | -29.5/+23.9 % | 420 to 737, 215 to 393 |
| ff 1.14 V 125 C, bcs | 0.192, +9.8 % | 0.192, +9.2 % | -26.9/+21.3 % | 444 to 737, 246 to 409 |
| ss 1.14 V 125 C, bcs | 0.154, -11.8 % | 0.156, -11.6 % | -25.5/+18.2 % | 452 to 717, 231 to 370 |
| ff 1.26 V -40 C, wcs | 0.177, +1.3 % | 0.151, -14.4 % | -30.4/+26.6 % | 404 to 734, 210 to 386 |

Every corner and crossing stays within ±20 % of tt, but ss at -40 C is only 1.2 % inside at N = 12. The least centering span is +18.2 %, with ss transistors and bcs passives.
