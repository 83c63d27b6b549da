* integrating ring
.subckt int_ring vdd vss ib trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 fine5 fine4 fine3 fine2 fine1 fine0 su sd gear hold run out

* reference and base
XPref ib ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=30 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DAC unit, 0.33 uA each
XPbase nb ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=194 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 60 % of mid current

* coarse bits
* Switch width follows the bit weight so that every leg sees the same drain
* voltage. With equal switches the MSB came out 3 LSB short.
XPc7 dc7 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight
XSc7 nb trim7 dc7 vss sg13_lv_nmos w=7.68u l=0.13u m=2 as=2.611p ad=2.611p ps=16.04u pd=16.04u $ 0.12 um per unit, 128 units in two fingers
XPc6 dc6 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight, 64 units
XSc6 nb trim6 dc6 vss sg13_lv_nmos w=7.68u l=0.13u as=2.611p ad=2.611p ps=16.04u pd=16.04u $ 0.12 um per unit, 64 units
XPc5 dc5 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight, 32 units
XSc5 nb trim5 dc5 vss sg13_lv_nmos w=3.84u l=0.13u as=1.306p ad=1.306p ps=8.36u pd=8.36u $ 0.12 um per unit, 32 units
XPc4 dc4 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight, 16 units
XSc4 nb trim4 dc4 vss sg13_lv_nmos w=1.92u l=0.13u as=0.6528p ad=0.6528p ps=4.52u pd=4.52u $ 0.12 um per unit, 16 units
XPc3 dc3 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight, 8 units
XSc3 nb trim3 dc3 vss sg13_lv_nmos w=0.96u l=0.13u as=0.3264p ad=0.3264p ps=2.6u pd=2.6u $ 0.12 um per unit, 8 units
XPc2 dc2 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight, 4 units
XSc2 nb trim2 dc2 vss sg13_lv_nmos w=0.48u l=0.13u as=0.1632p ad=0.1632p ps=1.64u pd=1.64u $ 0.12 um per unit, 4 units
XPc1 dc1 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight, 2 units
XSc1 nb trim1 dc1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum width 0.3 um
XPc0 dc0 ib vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight, one unit
XSc0 nb trim0 dc0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum width 0.3 um

* fine bits
* Each fine leg is a unit group whose source is the fine bit itself. A low bit
* turns it on and takes its current from nb, so the switching charge comes
* from the code driver and not from the bias.
XPfc nf ib vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one coarse unit
XNfd nf nf vss vss sg13_lv_nmos w=0.5u l=2u m=39 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fine step 1/32 of coarse step
XNf5 nb nf fine5 vss sg13_lv_nmos w=0.5u l=2u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 32 fine units
XNf4 nb nf fine4 vss sg13_lv_nmos w=0.5u l=2u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 16 fine units
XNf3 nb nf fine3 vss sg13_lv_nmos w=0.5u l=2u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 8 fine units
XNf2 nb nf fine2 vss sg13_lv_nmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 4 fine units
XNf1 nb nf fine1 vss sg13_lv_nmos w=0.5u l=2u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2 fine units
XNf0 nb nf fine0 vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one fine unit, the LSB

* stage bias
XNnb nb nb vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:1 with stage legs
XNmp pb nb vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as Nnb, copies nb into pb
XPpb pb pb vdd vdd sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u $ 1:1 with stage legs

* steering legs
* Both signs act on nb and the PMOS side follows through Nmp. su copies pb
* into nb, and sd opens a small diode beside Nnb. With both on pb, the slow pb
* node made each sign's share depend on the other's recent pulse. Every leg is
* off between pulses, so gear never moves the free-running frequency.
* Each leg's source is a local gate of its pulse and holdb, so hold stops the
* legs at the source and leaves nb and pb alone. The gates also carry the leg
* current, so the pulse generator sees only gate load.
XPhi holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hold inverter
XNhi holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half Phi
XPua sun su vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND of su and holdb
XPub sun holdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Pua
XNua sun su nua vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice the inverter NMOS
XNub nua holdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Nua
XPui sup sun vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sources the su legs
XNui sup sun vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half Pui
XPda sdn sd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND of sd and holdb
XPdb sdn holdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Pda
XNda sdn sd nda vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, sinks the sd legs
XNdb nda holdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Nda
XPsu nb pb sup vdd sg13_lv_pmos w=2.21u l=1u as=0.7514p ad=0.7514p ps=5.1u pd=5.1u $ r_I of pb current
XPsug eu pb sup vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.9 of Psu doubles the su share, pb follows the added current
XEu eu gear nb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gear enable
XNsd nb nb sdn vss sg13_lv_nmos w=1.09u l=1u as=0.3706p ad=0.3706p ps=2.86u pd=2.86u $ r_I of nb current
XNsdg ed nb sdn vss sg13_lv_nmos w=1.4u l=1u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ 1.3 of Nsd doubles the sd share, both share nb with Nnb
XEd ed gear nb vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ nb near 0.5 V, wide for gate drive

* run delay
* The run edge is slowed to the ramp of a ring node, or stage 1 starts early.
XRrun run runs vss rppd w=1u l=6u b=0 $ with Crun, run edge ramps like a ring node
XCrun runs vss cap_cmim w=7u l=7u $ with Rrun, trimmed for the first edge

* ring
* stage 1
XNi1 r1 s5 xn1 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ stage 1 stays narrow for the first edge
XNr1 s1 runs r1 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ wide, small drop
XPr1 s1 runs vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds stop state
XPi1 s1 s5 xp1 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2x min L for flicker
XNl1 xn1 nb vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as nb diode
XPl1 xp1 pb vdd vdd sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u $ same as pb diode
XC1 s1 vss cap_cmim w=12.8u l=12.8u $ sets the stage delay

* stage 2
XNi2 s2 s1 xn2 vss sg13_lv_nmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2x stage 1, starvers set the current
XPi2 s2 s1 xp2 vdd sg13_lv_pmos w=6u l=0.26u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2x stage 1, starvers set the current
XNl2 xn2 nb vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as stage 1
XPl2 xp2 pb vdd vdd sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u $ as stage 1
XC2 s2 vss cap_cmim w=12.8u l=12.8u $ as stage 1

* stage 3
XNi3 s3 s2 xn3 vss sg13_lv_nmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2x stage 1, starvers set the current
XPi3 s3 s2 xp3 vdd sg13_lv_pmos w=6u l=0.26u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2x stage 1, starvers set the current
XNl3 xn3 nb vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as stage 1
XPl3 xp3 pb vdd vdd sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u $ as stage 1
XC3 s3 vss cap_cmim w=12.8u l=12.8u $ as stage 1

* stage 4
XNi4 s4 s3 xn4 vss sg13_lv_nmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2x stage 1, starvers set the current
XPi4 s4 s3 xp4 vdd sg13_lv_pmos w=6u l=0.26u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2x stage 1, starvers set the current
XNl4 xn4 nb vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as stage 1
XPl4 xp4 pb vdd vdd sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u $ as stage 1
XC4 s4 vss cap_cmim w=12.8u l=12.8u $ as stage 1

* stage 5
XNi5 s5 s4 xn5 vss sg13_lv_nmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2x stage 1, starvers set the current
XPi5 s5 s4 xp5 vdd sg13_lv_pmos w=6u l=0.26u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2x stage 1, starvers set the current
XNl5 xn5 nb vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as stage 1
XPl5 xp5 pb vdd vdd sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u $ as stage 1
XC5 s5 vss cap_cmim w=12.8u l=12.8u $ as stage 1

* output buffer
XNob out s5 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 um puts the first edge on time
XPob out s5 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice Nob

* wire loads
Cw_ib ib vss 10f $ wire
Cw_dc7 dc7 vss 1f $ wire
Cw_dc6 dc6 vss 1f $ wire
Cw_dc5 dc5 vss 1f $ wire
Cw_dc4 dc4 vss 1f $ wire
Cw_dc3 dc3 vss 1f $ wire
Cw_dc2 dc2 vss 1f $ wire
Cw_dc1 dc1 vss 1f $ wire
Cw_dc0 dc0 vss 1f $ wire
Cw_nf nf vss 3f $ wire
Cw_nb nb vss 10f $ wire
Cw_pb pb vss 10f $ wire
Cw_eu eu vss 1f $ wire
Cw_ed ed vss 1f $ wire
Cw_holdb holdb vss 2f $ wire
Cw_sun sun vss 1f $ wire
Cw_nua nua vss 1f $ wire
Cw_sup sup vss 2f $ wire
Cw_sdn sdn vss 2f $ wire
Cw_nda nda vss 1f $ wire
Cw_runs runs vss 2f $ wire
Cw_r1 r1 vss 1f $ wire
Cw_xn1 xn1 vss 2f $ wire
Cw_xp1 xp1 vss 2f $ wire
Cw_s1 s1 vss 5f $ wire
Cw_xn2 xn2 vss 2f $ wire
Cw_xp2 xp2 vss 2f $ wire
Cw_s2 s2 vss 5f $ wire
Cw_xn3 xn3 vss 2f $ wire
Cw_xp3 xp3 vss 2f $ wire
Cw_s3 s3 vss 5f $ wire
Cw_xn4 xn4 vss 2f $ wire
Cw_xp4 xp4 vss 2f $ wire
Cw_s4 s4 vss 5f $ wire
Cw_xn5 xn5 vss 2f $ wire
Cw_xp5 xp5 vss 2f $ wire
Cw_s5 s5 vss 5f $ wire
Cw_out out vss 5f $ wire
.ends
