* tri-state phase-frequency detector
.subckt pfd vdd vss ref fb rst up dn upb dnb lead wide

* up flop
* Dynamic D=1 flop. arm_up is charged while ref is low and emptied by the
* reset, so a reset that ends while ref is still high cannot set up again.
XMp1 arm_up ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge, has half a period
XMn1 arm_up clear vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ empties arm within the reset
XMn2 arm_up rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static hold, not timed
XMp2 upb arm_up vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lifts the flop node, in the reset loop
XMn3 upb ref up_stack vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x for the stacked pair
XMn4 up_stack arm_up vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the clocked device
XMp3 up upb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives pulse_gen or ripple filter
XMn5 up upb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the pmos for equal edges
Cwire1 arm_up vss 1f $ wire
Cwire2 up_stack vss 1f $ wire
Cwire3 upb vss 1f $ wire
Cwire4 up vss 1f $ wire

* dn flop
XMp4 arm_dn fb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge, has half a period
XMn6 arm_dn clear vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ empties arm within the reset
XMn7 arm_dn rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static hold, not timed
XMp5 dnb arm_dn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lifts the flop node, in the reset loop
XMn8 dnb fb dn_stack vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x for the stacked pair
XMn9 dn_stack arm_dn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the clocked device
XMp6 dn dnb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives pulse_gen or ripple filter
XMn10 dn dnb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the pmos for equal edges
Cwire5 arm_dn vss 1f $ wire
Cwire6 dn_stack vss 1f $ wire
Cwire7 dnb vss 1f $ wire
Cwire8 dn vss 1f $ wire

* reset path
XMp7 both_mid upb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2x for the series stack, in the reset loop
XMp8 both dnb both_mid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2x for the series stack, in the reset loop
XMn11 both upb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ends the clear pulse, not timed
XMn12 both dnb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ends the clear pulse, not timed
XRclear both clear vss rppd w=0.5u l=3u b=0 $ trims the reset width
XCclear clear vss cap_cmim w=1.5u l=1.5u $ with Rclear, slow corner under 250 ps
Cwire9 both_mid vss 1f $ wire
Cwire10 both vss 1f $ wire
Cwire11 clear vss 1f $ wire

* lead flop
* True single-phase flop, fb sampled at the rising edge of ref.
XMp9 lead_s1 fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice the nmos
XMp10 lead_x ref lead_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice the nmos
XMn13 lead_x fb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light load on fb
XMp11 lead_y ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge within half a period
XMn14 lead_y lead_x lead_s2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, one gate of setup
XMn15 lead_s2 ref vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, one gate of setup
XMp12 lead_qb lead_y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output stage of the flop
XMn16 lead_qb ref lead_s3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair with the data device
XMn17 lead_s3 lead_y vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair with the clocked device
XMp13 lead lead_qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the logic input
XMn18 lead lead_qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the pmos
Cwire12 lead_s1 vss 1f $ wire
Cwire13 lead_x vss 1f $ wire
Cwire14 lead_y vss 1f $ wire
Cwire15 lead_s2 vss 1f $ wire
Cwire16 lead_qb vss 1f $ wire
Cwire17 lead_s3 vss 1f $ wire
Cwire18 lead vss 1f $ wire

* wide latch
* any_late crosses half supply only when up or dn stays high for about 0.5 ns.
* The set then outlasts the reset pulse, which clears the latch after short pulses.
XMp14 any upb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ any rises with either pulse
XMp15 any dnb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ any rises with either pulse
XMn19 any upb any_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, only falls when both clear
XMn20 any_stack dnb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, only falls when both clear
XRany any any_late vss rppd w=0.5u l=27u b=0 $ 0.5 ns width limit
XCany any_late vss cap_cmim w=4u l=4u $ with Rany, 0.5 ns width limit
XMp16 long_b any_late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ squares the RC node
XMn21 long_b any_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ squares the RC node
XMp17 wide long_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ full gate drive, overrides the keeper
XMn22 wide both vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears wide on every reset
XMn23 wide rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static clear, not timed
XMp18 wide wideb vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMn24 wide wideb vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMp19 wideb wide vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper feedback
XMn25 wideb wide vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper feedback
Cwire19 any vss 1f $ wire
Cwire20 any_stack vss 1f $ wire
Cwire21 any_late vss 1f $ wire
Cwire22 long_b vss 1f $ wire
Cwire23 wideb vss 1f $ wire
Cwire24 wide vss 1f $ wire

.ends pfd
