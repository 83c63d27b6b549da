# Ring and line shares for the time-amplifying pulse generator

With k_s about 5.5 the loop needs r_I/r_D near 0.045, where the line's r_D stays near 0.9. The ring read 0.029 at tt, and the line's delay was short of one ring period (D/T of 0.91, 0.93 and 0.89 at tt, slow and fast). Each of the ring's four steering legs (Psu, Psug, Nsd, Nsdg) is now 1.6 times its old width at the same 1 µm length, and the line's stage cmim went from 12.9 to 13.5 µm square. No device of the ring's mirror changed.

The pulses also get longer. A reset-width detector pulse becomes about 1.1 ns, and the linear range reaches 6 ns of steering pulse. The vcdl bench therefore drives the present pulse generator at code 7, which passes the detector's error one for one on top of its own 1.9 ns offset. Its pairs then carry about 1 ns and 5 ns of net steering, and the long pair holds su or sd high for about 6.7 ns on one edge in transit. The net width of a pair is its leading pulse less its lagging one, against the same difference of the reset-width pair, because the lagging pulse came out up to 30 ps shorter than the reference. The 1 ns and 5 ns shares are taken against the reset-width pair, and `r_d_up`, `r_i_up` and their `dn` partners against each other (the long-short difference, which spans two stage delays).

| figure | tt | slow | fast |
|---|---|---|---|
| trim, ring (MHz) | 88, 50.89 | 152, 51.66 | 52, 50.79 |
| D/T | 0.988 | 1.000 | 0.963 |
| r_D up, dn, 1 to 5 ns | 0.89, 0.97 | 0.78, 0.96 | 1.01, 0.94 |
| r_D up, dn at 1 ns | 1.21, 1.05 | 1.13, 1.16 | 1.07, 0.90 |
| r_D up, dn at 5 ns | 0.96, 0.98 | 0.85, 1.00 | 1.02, 0.93 |
| r_I up, dn, 1 to 5 ns | 0.040, 0.042 | 0.035, 0.039 | 0.047, 0.044 |
| r_I up, dn at 1 ns | 0.052, 0.037 | 0.036, 0.024 | 0.066, 0.046 |
| r_I up, dn at 5 ns | 0.043, 0.041 | 0.035, 0.036 | 0.051, 0.045 |
| r_I/r_D | 0.044 | 0.042 | 0.047 |
| line current (µA) | 430 | 453 | 433 |

All are vcdl deck runs by hand on the final schematic, with `expect` set to the ring period that the run measured. The placement runs and the experiments below ran before the gear legs were trimmed, which moved the plain shares by 3 % at most.

With gear on, equal gear legs gave 2.1 times the plain share for su and 1.8 times for sd at tt, because the sd legs share nb's current with Nnb and add less than their width, while pb follows the su legs' added current. Psug is now 0.9 of Psu and Nsdg 1.3 of Nsd, and gear gives 2.03 and 1.96 times (0.082 and 0.083).

The same deck ran once at the four crossings, on the trims of the crossings table with the ring unchanged. At slow and cold the deck needs `rshunt=1e10` (`pulse_gen-cold-op.md`), and its detector pulses were widened from 0.2 to 0.5 ns, because the present generator started the 0.2 ns lagging pulse of a 1 ns pair 2.6 ns late there and the bench rejected it (the short-input race of R4-4).

| crossing | trim, ring (MHz) | D/T | r_D up, dn, 1 to 5 ns | r_D up, dn at 1 ns | r_D up, dn at 5 ns | r_I up, dn | r_I/r_D |
|---|---|---|---|---|---|---|---|
| slow and cold | 151, 49.50 | 1.081 | 0.75, 0.95 | 1.17, 1.06 | 0.84, 0.98 | 0.040, 0.042 | 0.048 |
| fast and hot at low supply | 35, 49.76 | 0.950 | 0.99, 0.93 | 1.13, 0.90 | 1.02, 0.93 | 0.047, 0.047 | 0.049 |
| slow transistors, fast passives | 20, 49.67 | 0.993 | 0.85, 0.96 | 1.07, 1.08 | 0.89, 0.99 | 0.038, 0.040 | 0.044 |
| fast transistors, slow passives | 164, 50.35 | 0.974 | 0.95, 0.93 | 1.05, 0.90 | 0.97, 0.92 | 0.050, 0.047 | 0.051 |

D/T now stays within 0.95 to 1.08 at every corner and crossing, and r_I/r_D within 0.042 to 0.051. The ring's share at slow and cold, which was 0.019 of r_D before, is 0.048.

Two things are not mended. First, the 1 ns shares read above one in the line and up to 40 % apart in the ring, and they depend on where the pulse lands. At slow, moving every pair 1 ns earlier (`pgen_offset` 3.9 ns) took the line's su share at 1 ns from 1.13 to 1.00 and the ring's sd share from 0.024 to 0.035, while the 5 ns shares moved by 4 % at most. A 1 ns pulse is half a stage delay of the line and a twentieth of the ring's cycle, so it samples one part of a stage transition and one part of the ring's impulse sensitivity. In lock the place of a pulse is fixed by D/T and the ring's phase, so the small-signal shares are those of that place. The bench centres its pairs by default, and `in_lock=1` (below) puts them where the reference edge falls in lock.

Second, su is weak at slow with long pulses (0.85 against 1.00 for sd at 5 ns). Inverter devices 20 % wider in every line stage gave 0.86 and 0.98 (copy of the netlist, vcdl deck at slow by hand), so the inverters no longer limit it, and the cause is still open. At slow the su share follows the su pair's current, so the pair is not starved of headroom: a PMOS su pair 1.2 times wider gave 0.91 at 5 ns and an NMOS one 0.95 (copies of the netlist, vcdl deck at slow by hand). A larger su pair still cannot even the signs at every corner, because su against sd runs from 0.85 at slow to 1.09 at fast and 1.10 at fast and hot, a spread wider than ±10 % about any middle. What is needed is a su share that moves less with the corner.

There is also a limit that no sizing removes. In lock the edge in transit has half a reference period left when the steering pulse starts, because PFD2 samples the line on the reference's falling edge. Under su it moves at 1 + r_D times its normal rate, so it leaves the line after about (T/2)/(1 + r_D) of su alone, 5.2 ns at r_D of 0.92 and less the part that overlaps sd, and the rest of a longer su pulse steers nothing. The advance of one edge is capped near 4.8 ns whatever the line's delay. The bench centres its pairs on the transit by default and does not show this. With `in_lock=1` each pair starts half a period after its edge entered, as in lock, and the su share at 5 ns falls to 0.74 at tt and 0.69 at slow while sd stays at 0.93 and 0.96 (vcdl deck by hand, schematic).

| in-lock placement | tt | slow |
|---|---|---|
| r_D up, dn at 1 ns | 1.26, 0.97 | 0.96, 1.07 |
| r_D up, dn at 5 ns | 0.74, 0.93 | 0.69, 0.96 |
| r_I up, dn at 1 ns | 0.040, 0.032 | 0.039, 0.032 |
| r_I up, dn at 5 ns | 0.046, 0.038 | 0.038, 0.035 |

Because the cap is set by the handover, only a smaller r_D for su, a shorter common part of the pair, or steering pulses that start before the reference edge would lift it. The loop's linear range in the su direction is therefore about 4.5 ns of net steering at r_D near 0.9, not 6 ns.
