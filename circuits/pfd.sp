* tri-state phase-frequency detector
.subckt pfd vdd vss ref fb rst vbp up dn upb dnb lead wide wide_ns=0.5

* up flop
* Dynamic D=1 flop. arm_up is charged while ref is low and emptied by the
* reset, so a reset that ends while ref is still high cannot set up again.
XMp1 arm_up ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge, has half a period
XMn1 arm_up clear_arm vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ empties arm within the reset
XMn2 arm_up rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static hold, not timed
XMp2 upb arm_up vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lifts the flop node, in the reset loop
XMn3 upb ref up_stack vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x for the stacked pair
XMn4 up_stack arm_up vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the clocked device
XMp3 up_mid clear vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ at the rail, light load on clear
XMp3b up upb up_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a slow rise takes some of the gate delay out of the width
XMn5 up upb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds up low while the flop is clear
XMn5b up clear vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ends the pulse, in the timed path
Cwire1 arm_up vss 1f $ wire
Cwire2 up_stack vss 1f $ wire
Cwire3 upb vss 1f $ wire
Cwire4 up vss 1f $ wire
Cwire25 up_mid vss 1f $ wire

* dn flop
XMp4 arm_dn fb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge, has half a period
XMn6 arm_dn clear_arm vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ empties arm within the reset
XMn7 arm_dn rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static hold, not timed
XMp5 dnb arm_dn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lifts the flop node, in the reset loop
XMn8 dnb fb dn_stack vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x for the stacked pair
XMn9 dn_stack arm_dn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the clocked device
XMp6 dn_mid clear vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMp3
XMp6b dn dnb dn_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMp3b
XMn10 dn dnb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMn5
XMn10b dn clear vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMn5b
Cwire5 arm_dn vss 1f $ wire
Cwire6 dn_stack vss 1f $ wire
Cwire7 dnb vss 1f $ wire
Cwire8 dn vss 1f $ wire
Cwire26 dn_mid vss 1f $ wire

* reset path
* delay is pulled down by copies of the bias line's current, so much of the
* reset width is C V / I and follows the bias rather than the gates.
* The outputs are gated by clear, so the flops' own reset is not in the width,
* and the flops are cleared two gates later by clear_arm.
XMp7 both_s1 upb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, one small gate load
XMp8 both dnb both_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, one small gate load
XMn11 both upb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ends the clear pulse, not timed
XMn12 both dnb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ends the clear pulse, not timed
XMp28 vbn vbp vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 1:1 with the bias diode, 10 uA
XMn44 vbn vbn vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ diode for the starved pull-down
XMcvbp vdd vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ about 200 fF on the shared line
XMcvbn vss vbn vss vss sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ about 200 fF, holds vbn against the switch's kick, never a diode
XMp26 delay both vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ restores delay between resets
XMn42 delay both delay_s vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, well above the starved current
XMn45 delay_s vbn vss vss sg13_lv_nmos w=1u l=0.5u m=8 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 8x the diode, sets the reset width
XMp27 clear delay vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u $ drives only the four output gates, its gate is most of delay's load
XMn43 clear delay vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half the pmos
Cwire9 both_s1 vss 0.5f $ wire
Cwire10 both vss 1f $ wire
Cwire27 vbn vss 1f $ wire
Cwire28 delay vss 1f $ wire
Cwire29 delay_s vss 0.5f $ wire
XMp29 clear_x clear vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ arm reset comes after the outputs, not timed
XMn46 clear_x clear vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the pmos
XMp30 clear_arm clear_x vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives both arms and the wide clear
XMn47 clear_arm clear_x vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half the pmos
Cwire11 clear vss 2f $ wire
Cwire31 clear_x vss 0.5f $ wire
Cwire32 clear_arm vss 2f $ wire
Cwire30 vbp vss 2f $ wire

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
* any_late crosses half supply only when up or dn stays high for about wide_ns.
* About 0.16 ns of it is the reset and gate delay, so the RC scales with
* wide_ns less that.
* The set then outlasts the reset pulse, which clears the latch after short pulses.
XMp14 any upb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ any rises with either pulse
XMp15 any dnb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ any rises with either pulse
XMn19 any upb any_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, only falls when both clear
XMn20 any_stack dnb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, only falls when both clear
XRany any any_late vss rppd w=0.5u l={38u*sqrt((wide_ns-0.16)/0.34)} b=0 $ with Cany, the RC part of the width limit
XCany any_late vss cap_cmim w={4u*((wide_ns-0.16)/0.34)**0.25} l={4u*((wide_ns-0.16)/0.34)**0.25} $ with Rany, RC follows wide_ns
XMp16 long_b any_late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ squares the RC node
XMn21 long_b any_late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ squares the RC node
XMp17 wide long_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ full gate drive, overrides the keeper
XMn22 wide clear_arm vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears wide on every reset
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
