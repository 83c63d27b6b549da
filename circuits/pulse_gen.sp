* pulse-width scaler, (code+1)/8 of the input width
.subckt pulse_gen vdd vss up dn code2 code1 code0 ib su sd sub sdb

* bias and code DAC
XMp1 ib ib vdd vdd sg13_lv_pmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5u units, long L for matching
XMp2 nbias ib vdd vdd sg13_lv_pmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn1 nbias nbias vss vss sg13_lv_nmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2 vcode nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the +1 of code+1
XMn3 bit0 nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn4 bit1 nbias vss vss sg13_lv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn5 bit2 nbias vss vss sg13_lv_nmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn6 vcode code0 bit0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn7 vcode code1 bit1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn8 vcode code2 bit2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp3 vcode vcode vdd vdd sg13_lv_pmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ copied by each charge leg
XCib ib vss cap_cmim w=20u l=20u $ holds the bias against the switching legs
XCn nbias vss cap_cmim w=20u l=20u
XCcode vdd vcode cap_cmim w=20u l=20u
Cwire1 ib vss 3f $ wire
Cwire2 nbias vss 3f $ wire
Cwire3 vcode vss 3f $ wire
Cwire4 bit0 vss 1f $ wire
Cwire5 bit1 vss 1f $ wire
Cwire6 bit2 vss 1f $ wire

* up ramp
XMp4 up_b up vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn9 up_b up vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp5 up_src vcode vdd vdd sg13_lv_pmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMp6 up_ramp up_b up_src vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn10 up_sink nbias vss vss sg13_lv_nmos w=2u l=2u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight units
XMn11 up_ramp su up_sink vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCsink_up up_sink vss cap_cmim w=3u l=3u
XCramp_up up_ramp vss cap_cmim w=18.2u l=18.2u
XChyst_up su up_ramp cap_cmim w=2.5u l=2.5u $ hysteresis
Cwire7 up_b vss 1f $ wire
Cwire8 up_ramp vss 3f $ wire
Cwire9 up_src vss 1f $ wire
Cwire10 up_sink vss 1f $ wire

* up comparator and drivers
XMn12 up_idle up_ramp up_stack vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn13 up_stack up_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp7 up_idle up_ramp vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp8 up_idle up_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp9 su up_idle vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn14 su up_idle vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp10 sub su vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn15 sub su vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwire11 up_idle vss 1f $ wire
Cwire12 up_stack vss 1f $ wire
Cwire13 su vss 3f $ wire
Cwire14 sub vss 1f $ wire

* dn ramp
XMp11 dn_b dn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn16 dn_b dn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp12 dn_src vcode vdd vdd sg13_lv_pmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMp13 dn_ramp dn_b dn_src vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn17 dn_sink nbias vss vss sg13_lv_nmos w=2u l=2u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight units
XMn18 dn_ramp sd dn_sink vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCsink_dn dn_sink vss cap_cmim w=3u l=3u
XCramp_dn dn_ramp vss cap_cmim w=18.2u l=18.2u
XChyst_dn sd dn_ramp cap_cmim w=2.5u l=2.5u $ hysteresis
Cwire15 dn_b vss 1f $ wire
Cwire16 dn_ramp vss 3f $ wire
Cwire17 dn_src vss 1f $ wire
Cwire18 dn_sink vss 1f $ wire

* dn comparator and drivers
XMn19 dn_idle dn_ramp dn_stack vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn20 dn_stack dn_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp14 dn_idle dn_ramp vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp15 dn_idle dn_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp16 sd dn_idle vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn21 sd dn_idle vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp17 sdb sd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn22 sdb sd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwire19 dn_idle vss 1f $ wire
Cwire20 dn_stack vss 1f $ wire
Cwire21 sd vss 3f $ wire
Cwire22 sdb vss 1f $ wire

.ends pulse_gen
