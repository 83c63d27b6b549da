* Differential to single-ended output buffer
.subckt out_buffer vdd vss inp inn en out div_clk

* input inverters
XMp1 inp_b inp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ input load agreed with main ring
XMn1 inp_b inp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half Mp1
XMp2 inn_b inn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ input load agreed with main ring
XMn2 inn_b inn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as Mn1

* cross-coupled pair
* Each side switches only when the other gives way, so both edges sit at
* the crossing of inp and inn whatever their common mode.
XMp3 inn_b inp_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weaker than the input inverters
XMn3 inn_b inp_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half Mp3
XMp4 inp_b inn_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Mp3
XMn4 inp_b inn_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as Mn3

* output
XMp5 o1 inp_b vdd vdd sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u $ pull-up trimmed for 50 % duty
XMn5 o1 inp_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull-down, Mp5 trimmed against it
XMp6 o2 o1 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ fanout 3 taper, en low holds out low
XMp7 o2 en vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as Mp6
XMn6 o2_s0 en vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as Mn7, enable in series
XMn7 o2 o1 o2_s0 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ fanout 3 taper, as Mp6
XMp8 out o2 vdd vdd sg13_lv_pmos w=18u l=0.13u as=6.12p ad=6.12p ps=36.68u pd=36.68u $ 100 fF load, 50 ps edges
XMn8 out o2 vss vss sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u $ half Mp8

* divider clock
XMp9 d1 inn_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ loads inn_b like o1 loads inp_b
XMp10 d1 en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Mp9
XMn9 d1_s0 en vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as Mn10, enable in series
XMn10 d1 inn_b d1_s0 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ with Mp9, gate load close to o1
XMp11 div_clk d1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ divider clock, about 10 fF
XMn11 div_clk d1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half Mp11

* wire
Cw1 d1 vss 0.5f $ wire
Cw2 div_clk vss 2f $ wire
Cw3 inn_b vss 0.5f $ wire
Cw4 inp_b vss 0.5f $ wire
Cw5 o1 vss 1f $ wire
Cw6 o2 vss 1.5f $ wire
Cw7 out vss 3f $ wire
.ends out_buffer
