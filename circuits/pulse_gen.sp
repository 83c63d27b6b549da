* pulse-width scaler, (code+1)/8 of the input width
.subckt pulse_gen vdd vss up dn code2 code1 code0 ib su sd sub sdb

* bias and code DAC
XMp1 ib ib vdd vdd sg13_lv_pmos w=2u l=4u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5u units, long L for CLM
XMp2 vcode ib vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the +1 of code+1
XMp3 bit0 ib vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp4 bit1 ib vdd vdd sg13_lv_pmos w=2u l=4u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp5 bit2 ib vdd vdd sg13_lv_pmos w=2u l=4u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn1 vcode code0 bit0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2 vcode code1 bit1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn3 vcode code2 bit2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn4 vcode vcode vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small gate, tap steps couple in
XCib ib vss cap_cmim w=20u l=20u $ holds the bias against the switching legs
XCcode vcode vss cap_cmim w=20u l=20u
Cwire1 ib vss 3f $ wire
Cwire2 vcode vss 3f $ wire
Cwire3 bit0 vss 1f $ wire
Cwire4 bit1 vss 1f $ wire
Cwire5 bit2 vss 1f $ wire

* up ramp
* The ramp is pulled down while up is high and back by eight units while su is
* high. It rests wherever the comparator stopped it, so the threshold drops
* out of the width. up_tap is emptied during su and shares with the ramp at the
* next rising edge, a fixed pedestal that lifts short pulses clear of the
* comparator and sets the common offset of about 1.4 ns. up_src gives a smaller
* packet back at the start of su, which trims that offset.
XMn5 up_ramp up up_tap vss sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ shares the tap within 0.1 ns
XMn6 up_tap vcode vss vss sg13_lv_nmos w=5.2u l=1u as=1.768p ad=1.768p ps=11.08u pd=11.08u $ 1.3x, tap rides on the ramp
XCtap_up up_tap vss cap_cmim w=12u l=12u $ pedestal, about 60 mV
XMn7 up_tap su vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp6 up_src ib vdd vdd sg13_lv_pmos w=2u l=4u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight units
XMp7 up_ramp sub up_src vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCsrc_up up_src vss cap_cmim w=4u l=4u $ offset trim
XCramp_up up_ramp vss cap_cmim w=28u l=28u $ 0.11 V at 8 ns full code
XChyst_up sub up_ramp cap_cmim w=1.8u l=1.8u $ positive feedback, about 4 mV
Cwire6 up_ramp vss 3f $ wire
Cwire7 up_tap vss 1f $ wire
Cwire8 up_src vss 1f $ wire

* up comparator and drivers
XMp8 up_mid up vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp9 up_busy up_ramp up_mid vdd sg13_lv_pmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ NOR input is the comparator
XMn8 up_busy up vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn9 up_busy up_ramp vss vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong, fast end of su
XMp10 sub up_busy vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn10 sub up_busy vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp11 su sub vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sources the steering legs
XMn11 su sub vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwire9 up_mid vss 1f $ wire
Cwire10 up_busy vss 1f $ wire
Cwire11 sub vss 2f $ wire
Cwire12 su vss 3f $ wire

* dn ramp
XMn12 dn_ramp dn dn_tap vss sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMn13 dn_tap vcode vss vss sg13_lv_nmos w=5.2u l=1u as=1.768p ad=1.768p ps=11.08u pd=11.08u
XCtap_dn dn_tap vss cap_cmim w=12u l=12u
XMn14 dn_tap sd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp12 dn_src ib vdd vdd sg13_lv_pmos w=2u l=4u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight units
XMp13 dn_ramp sdb dn_src vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCsrc_dn dn_src vss cap_cmim w=4u l=4u
XCramp_dn dn_ramp vss cap_cmim w=28u l=28u
XChyst_dn sdb dn_ramp cap_cmim w=1.8u l=1.8u
Cwire13 dn_ramp vss 3f $ wire
Cwire14 dn_tap vss 1f $ wire
Cwire15 dn_src vss 1f $ wire

* dn comparator and drivers
XMp14 dn_mid dn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp15 dn_busy dn_ramp dn_mid vdd sg13_lv_pmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMn15 dn_busy dn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn16 dn_busy dn_ramp vss vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp16 sdb dn_busy vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn17 sdb dn_busy vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp17 sd sdb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn18 sd sdb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwire16 dn_mid vss 1f $ wire
Cwire17 dn_busy vss 1f $ wire
Cwire18 sdb vss 2f $ wire
Cwire19 sd vss 3f $ wire

.ends pulse_gen
