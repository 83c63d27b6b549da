* TSPC programmable divider, N = 5 to 13
.subckt divider vdd vss clk ratio3 ratio2 ratio1 ratio0 rst step out

* count bit 0
* The series pmos keeps the stage off while tc holds bit0 low.
XMp1 bit0_x_s0 bit0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x for series clocked pmos
XMp2 bit0_x clk bit0_x_s0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair with the data pmos
XMn1 bit0_x bit0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the series pmos
XMp3 bit0_y clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge within half clock
XMn2 bit0_y bit0_x bit0_y_s0 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ stacked, evaluates within half clock
XMn3 bit0_y_s0 clk vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ stacked, evaluates within half clock
XMp4 bit0_s0 tc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high stack, tc at the rail side
XMp5 bit0 bit0_y bit0_s0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high stack with the tc pmos
XMn4 bit0 clk bit0_s1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, full rate edge
XMn5 bit0_s1 bit0_y vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, full rate edge
XMn6 bit0 tc vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ hold low

* count bit 1
XMp6 bit1_x_s0 bit1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ripple stage, half rate or less
XMp7 bit1_x bit0 bit1_x_s0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pair with the data pmos
XMn7 bit1_x bit1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, ripple rate
XMp8 bit1_y bit0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge, ripple rate
XMn8 bit1_y bit1_x bit1_y_s0 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked, ripple rate
XMn9 bit1_y_s0 bit0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked, ripple rate
XMp9 bit1 bit1_y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the next stage and tc
XMn10 bit1 bit0 bit1_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked pair, ripple rate
XMn11 bit1_s1 bit1_y vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked pair, ripple rate
* Set from tc_y, low only while tc is high and clk is high, so the
* stage is left as if it had been clocked with bit1 high.
XMp10 bit1 tc_y vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ hold high

* count bit 2
XMp11 bit2_x_s0 bit2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ripple stage, half rate or less
XMp12 bit2_x bit1 bit2_x_s0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pair with the data pmos
XMn12 bit2_x bit2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, ripple rate
XMp13 bit2_y bit1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge, ripple rate
XMn13 bit2_y bit2_x bit2_y_s0 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked, ripple rate
XMn14 bit2_y_s0 bit1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked, ripple rate
XMp14 bit2 bit2_y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the next stage and tc
XMn15 bit2 bit1 bit2_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked pair, ripple rate
XMn16 bit2_s1 bit2_y vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked pair, ripple rate
XMn17 bit2_y tc vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ hold high

* count bit 3
XMp15 bit3_x_s0 bit3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ripple stage, half rate or less
XMp16 bit3_x bit2 bit3_x_s0 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pair with the data pmos
XMn18 bit3_x bit3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, ripple rate
XMp17 bit3_y bit2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge, ripple rate
XMn19 bit3_y bit3_x bit3_y_s0 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked, ripple rate
XMn20 bit3_y_s0 bit2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked, ripple rate
XMp18 bit3 bit3_y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the next stage and tc
XMn21 bit3 bit2 bit3_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked pair, ripple rate
XMn22 bit3_s1 bit3_y vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked pair, ripple rate
XMn23 bit3_y tc vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ hold high

* terminal count
* The count falls from 1110, where tc holds it for one cycle, and the first
* count with no bit in common with the ratio is 15 - N. The first stage is
* a pseudo-nmos NOR of bit AND ratio.
* ratio is read while the count runs, so it may change only from an out
* rising edge to four clk cycles later (counts 14 to 11, which no ratio
* from 5 to 13 can end), and it sets the length of that same period.
* rst holds tc, the count and out high. rst must fall while clk is low,
* and the first out rising edge then comes on the Nth clk rising edge.
XMp19 tc_x clk vdd vdd sg13_lv_pmos w=0.22u l=0.2u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u $ weak load
XMn24 tc_x ratio3 tc_x_s3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ratio device on top shields tc_x
XMn25 tc_x_s3 bit3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked with the ratio device
XMn26 tc_x ratio2 tc_x_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ratio device on top shields tc_x
XMn27 tc_x_s2 bit2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked with the ratio device
XMn28 tc_x ratio1 tc_x_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ratio device on top shields tc_x
XMn29 tc_x_s1 bit1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked with the ratio device
XMn30 tc_x ratio0 tc_x_s0 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ ratio device on top shields tc_x
XMn31 tc_x_s0 bit0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked with the ratio device
XMp20 tc_y_s0 rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series with the clocked pmos
XMp21 tc_y clk tc_y_s0 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ precharge within half clock
XMn32 tc_y tc_x tc_y_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked, evaluates within half clock
XMn33 tc_y_s1 clk vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked, evaluates within half clock
XMn34 tc_y rst vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ static reset, not timed
XMp22 tc tc_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the holds
XMn35 tc clk tc_s1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair under the tc pmos
XMn36 tc_s1 tc_y vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair under the tc pmos

* output
* out is tc or bit3 and bit2, high for three cycles. The bit3 and bit2
* branch is weak, so the short 1111 state on the 8 to 7 borrow does not
* reach out.
XMp23 out_b vss vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak load
XMn37 out_b tc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ outvotes the weak load at terminal count
XMn38 out_b bit3 out_b_s0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, filters the borrow
XMn39 out_b_s0 bit2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, filters the borrow

* phase step
* A mux picks out_b itself or out_b through an rppd and cmim delay. step is
* sampled when the delayed copy follows the falling out edge, so the mux only
* switches while both inputs agree and a change anywhere else in the period
* moves the next rising edge.
XMp41 dly_a out_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the RC
XMn41 dly_a out_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the pmos
XRdly dly_a dly_r vss rppd w=0.5u l=8u b=0 $ with Cdly, most of the step
XCdly dly_r vss cap_cmim w=3.8u l=3.8u $ with Rdly, most of the step
XMp42 dly dly_r vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ squares the RC node, drives the flop and mux
XMn42 dly dly_r vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half the pmos

* step flop, true single phase, clocked by dly rising
XMp43 step_s1 step vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static input, slow edges are fine
XMp44 step_x dly step_s1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pair with the data pmos
XMn43 step_x step vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, light load on step
XMp45 step_y dly vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge while out is high
XMn44 step_y step_x step_s2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stacked pair
XMn45 step_s2 dly vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stacked pair
XMp46 selb step_y vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ output stage of the flop
XMn46 selb dly step_s3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stacked pair
XMn47 step_s3 step_y vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stacked pair
XMp50 selb sel vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, selb is dynamic while out is high
XMn51 selb sel vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMp47 sel selb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two mux gates
XMn48 sel selb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the pmos

* mux and output
XMn49 out_m selb out_b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate, direct path
XMp48 out_m sel out_b vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ transmission gate, direct path
XMn50 out_m sel dly vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate, delayed path
XMp49 out_m selb dly vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ transmission gate, delayed path
XMp24 out out_m vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PFD input
XMn40 out out_m vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the pmos

* wire
Cw1 bit0 vss 1f $ wire
Cw2 bit0_x vss 0.5f $ wire
Cw3 bit0_y vss 0.5f $ wire
Cw4 bit1 vss 0.5f $ wire
Cw5 bit1_x vss 0.5f $ wire
Cw6 bit1_y vss 0.5f $ wire
Cw7 bit2 vss 0.5f $ wire
Cw8 bit2_x vss 0.5f $ wire
Cw9 bit2_y vss 0.5f $ wire
Cw10 bit3 vss 0.5f $ wire
Cw11 bit3_x vss 0.5f $ wire
Cw12 bit3_y vss 0.5f $ wire
Cw13 out vss 2f $ wire
Cw14 out_b vss 0.5f $ wire
Cw15 tc vss 1f $ wire
Cw16 tc_x vss 0.5f $ wire
Cw17 tc_y vss 0.5f $ wire
Cw18 dly_a vss 0.5f $ wire
Cw19 dly_r vss 0.5f $ wire
Cw20 dly vss 1f $ wire
Cw21 step vss 2f $ wire, from the controller
Cw22 step_s1 vss 0.2f $ wire
Cw23 step_x vss 0.5f $ wire
Cw24 step_y vss 0.5f $ wire
Cw25 step_s2 vss 0.2f $ wire
Cw26 step_s3 vss 0.2f $ wire
Cw27 selb vss 0.5f $ wire
Cw28 sel vss 0.5f $ wire
Cw29 out_m vss 1f $ wire
.ends divider
