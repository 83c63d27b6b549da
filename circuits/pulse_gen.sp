* pulse-width scaler, (code+1)/8 of the input width
.subckt pulse_gen vdd vss up dn code2 code1 code0 ib su sd sub sdb

* bias mirror
XMp1 ib ib vdd vdd sg13_lv_pmos w=8u l=2u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ 10u diode, long L for matching
XMp2 nbias ib vdd vdd sg13_lv_pmos w=8u l=2u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMn1 nbias nbias vss vss sg13_lv_nmos w=4.12u l=2u as=1.195p ad=1.195p ps=8.82u pd=8.82u $ 3% wide, trims mirror Vds error
Cwire1 ib vss 2f $ wire
Cwire2 nbias vss 2f $ wire

* code buffers
XMp3 code2_b code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn2 code2_b code2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp4 code2_on code2_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn3 code2_on code2_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire3 code2_b vss 1f $ wire
Cwire4 code2_on vss 1f $ wire
XMp5 code1_b code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn4 code1_b code1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp6 code1_on code1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn5 code1_on code1_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire5 code1_b vss 1f $ wire
Cwire6 code1_on vss 1f $ wire
XMp7 code0_b code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn6 code0_b code0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp8 code0_on code0_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn7 code0_on code0_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire7 code0_b vss 1f $ wire
Cwire8 code0_on vss 1f $ wire

* shared dump node
XMp9 dump dump vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ self-biased, sits near the trip point
XMn8 dump dump vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Cwire9 dump vss 2f $ wire

* up input and latch
XMp10 up_inb up vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn9 up_inb up vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp11 up_in up_inb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn10 up_in up_inb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp12 up_done_stack up_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp13 up_done up_comp up_done_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn11 up_done up_in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn12 up_done up_comp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp14 up_hold_stack up_done vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp15 up_hold up_holdb up_hold_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn13 up_hold up_done vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn14 up_hold up_holdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp16 up_holdb_stack up_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp17 up_holdb up_hold up_holdb_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn15 up_holdb up_in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn16 up_holdb up_hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp18 up_fall_stack up_holdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp19 up_fall up_in up_fall_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn17 up_fall up_holdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn18 up_fall up_in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp20 up_fallb up_fall vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn19 up_fallb up_fall vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp21 up_idle_stack up_hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp22 up_idle up_in up_idle_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn20 up_idle up_hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn21 up_idle up_in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp23 up_idleb up_idle vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn22 up_idleb up_idle vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire10 up_inb vss 1f $ wire
Cwire11 up_in vss 1f $ wire
Cwire12 up_done vss 1f $ wire
Cwire13 up_hold vss 1f $ wire
Cwire14 up_holdb vss 1f $ wire
Cwire15 up_fall vss 1f $ wire
Cwire16 up_fallb vss 1f $ wire
Cwire17 up_idle vss 1f $ wire
Cwire18 up_idleb vss 1f $ wire

* up charge units
XMp24 up_always_src ib vdd vdd sg13_lv_pmos w=2u l=2u m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 2.5u unit, 1/4 of the diode
XMp25 up_always_onb up_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn23 up_always_onb up_in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp26 up_always_off up_always_onb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn24 up_always_off up_always_onb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp27 up_ramp up_always_onb up_always_src vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp28 dump up_always_off up_always_src vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Cwire19 up_always_src vss 1f $ wire
Cwire20 up_always_onb vss 1f $ wire
Cwire21 up_always_off vss 1f $ wire
XMp29 up_bit0_src ib vdd vdd sg13_lv_pmos w=2u l=2u m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp30 up_bit0_onb up_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp31 up_bit0_onb code0_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn25 up_bit0_onb up_in up_bit0_onb_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn26 up_bit0_onb_stack code0_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp32 up_bit0_off up_bit0_onb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn27 up_bit0_off up_bit0_onb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp33 up_ramp up_bit0_onb up_bit0_src vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp34 dump up_bit0_off up_bit0_src vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Cwire22 up_bit0_src vss 1f $ wire
Cwire23 up_bit0_onb vss 1f $ wire
Cwire24 up_bit0_off vss 1f $ wire
XMp35 up_bit1_src ib vdd vdd sg13_lv_pmos w=2u l=2u m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp36 up_bit1_onb up_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp37 up_bit1_onb code1_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn28 up_bit1_onb up_in up_bit1_onb_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn29 up_bit1_onb_stack code1_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp38 up_bit1_off up_bit1_onb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn30 up_bit1_off up_bit1_onb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp39 up_ramp up_bit1_onb up_bit1_src vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp40 dump up_bit1_off up_bit1_src vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Cwire25 up_bit1_src vss 1f $ wire
Cwire26 up_bit1_onb vss 1f $ wire
Cwire27 up_bit1_off vss 1f $ wire
XMp41 up_bit2_src ib vdd vdd sg13_lv_pmos w=2u l=2u m=4 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp42 up_bit2_onb up_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp43 up_bit2_onb code2_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn31 up_bit2_onb up_in up_bit2_onb_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn32 up_bit2_onb_stack code2_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp44 up_bit2_off up_bit2_onb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn33 up_bit2_off up_bit2_onb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp45 up_ramp up_bit2_onb up_bit2_src vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp46 dump up_bit2_off up_bit2_src vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Cwire28 up_bit2_src vss 1f $ wire
Cwire29 up_bit2_onb vss 1f $ wire
Cwire30 up_bit2_off vss 1f $ wire

* up discharge sink
XMn34 up_sink nbias vss vss sg13_lv_nmos w=4u l=2u m=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 20u, eight units
XMn35 up_ramp up_fall up_sink vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMn36 dump up_fallb up_sink vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Cwire31 up_sink vss 1f $ wire

* up ramp capacitor
XC1 up_ramp vss cap_cmim w=20u l=20u $ 600f, 0.27 V at 8 ns full code
Cwire32 up_ramp vss 3f $ wire

* up comparator with auto-zero
XMp47 up_stage1 up_ramp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ longer L for gain
XMn37 up_stage1 up_ramp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMn38 up_stage1 up_idle up_ramp vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp48 up_stage1 up_idleb up_ramp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp49 up_comp up_stage1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn39 up_comp up_stage1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Cwire33 up_stage1 vss 1f $ wire
Cwire34 up_comp vss 1f $ wire

* up start delay
XMp50 up_late1 up_fall vdd vdd sg13_lv_pmos w=0.6u l=0.49u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ matches comparator lag
XMn40 up_late1 up_fall vss vss sg13_lv_nmos w=0.3u l=0.49u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire35 up_late1 vss 1f $ wire
XMp51 up_late2 up_late1 vdd vdd sg13_lv_pmos w=0.6u l=0.49u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn41 up_late2 up_late1 vss vss sg13_lv_nmos w=0.3u l=0.49u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire36 up_late2 vss 1f $ wire
XMp52 up_late3 up_late2 vdd vdd sg13_lv_pmos w=0.6u l=0.49u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn42 up_late3 up_late2 vss vss sg13_lv_nmos w=0.3u l=0.49u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire37 up_late3 vss 1f $ wire
XMp53 up_late4 up_late3 vdd vdd sg13_lv_pmos w=0.6u l=0.49u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn43 up_late4 up_late3 vss vss sg13_lv_nmos w=0.3u l=0.49u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire38 up_late4 vss 1f $ wire
XMp54 up_late5 up_late4 vdd vdd sg13_lv_pmos w=0.6u l=0.49u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn44 up_late5 up_late4 vss vss sg13_lv_nmos w=0.3u l=0.49u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire39 up_late5 vss 1f $ wire
XMp55 up_late up_late5 vdd vdd sg13_lv_pmos w=0.6u l=0.49u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn45 up_late up_late5 vss vss sg13_lv_nmos w=0.3u l=0.49u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire40 up_late vss 1f $ wire

* up output drivers
XMp56 up_outb up_fall vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp57 up_outb up_late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn46 up_outb up_fall up_outb_stack vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn47 up_outb_stack up_late vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp58 su up_outb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ ring and line switches
XMn48 su up_outb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp59 up_outc up_outb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn49 up_outc up_outb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp60 sub up_outc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMn50 sub up_outc vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Cwire41 up_outb vss 1f $ wire
Cwire42 up_outc vss 1f $ wire
Cwire43 su vss 1f $ wire
Cwire44 sub vss 1f $ wire

* dn input and latch
XMp61 dn_inb dn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn51 dn_inb dn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp62 dn_in dn_inb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn52 dn_in dn_inb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp63 dn_done_stack dn_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp64 dn_done dn_comp dn_done_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn53 dn_done dn_in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn54 dn_done dn_comp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp65 dn_hold_stack dn_done vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp66 dn_hold dn_holdb dn_hold_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn55 dn_hold dn_done vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn56 dn_hold dn_holdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp67 dn_holdb_stack dn_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp68 dn_holdb dn_hold dn_holdb_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn57 dn_holdb dn_in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn58 dn_holdb dn_hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp69 dn_fall_stack dn_holdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp70 dn_fall dn_in dn_fall_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn59 dn_fall dn_holdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn60 dn_fall dn_in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp71 dn_fallb dn_fall vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn61 dn_fallb dn_fall vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp72 dn_idle_stack dn_hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp73 dn_idle dn_in dn_idle_stack vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn62 dn_idle dn_hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn63 dn_idle dn_in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp74 dn_idleb dn_idle vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn64 dn_idleb dn_idle vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire45 dn_inb vss 1f $ wire
Cwire46 dn_in vss 1f $ wire
Cwire47 dn_done vss 1f $ wire
Cwire48 dn_hold vss 1f $ wire
Cwire49 dn_holdb vss 1f $ wire
Cwire50 dn_fall vss 1f $ wire
Cwire51 dn_fallb vss 1f $ wire
Cwire52 dn_idle vss 1f $ wire
Cwire53 dn_idleb vss 1f $ wire

* dn charge units
XMp75 dn_always_src ib vdd vdd sg13_lv_pmos w=2u l=2u m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 2.5u unit, 1/4 of the diode
XMp76 dn_always_onb dn_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn65 dn_always_onb dn_in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp77 dn_always_off dn_always_onb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn66 dn_always_off dn_always_onb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp78 dn_ramp dn_always_onb dn_always_src vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp79 dump dn_always_off dn_always_src vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Cwire54 dn_always_src vss 1f $ wire
Cwire55 dn_always_onb vss 1f $ wire
Cwire56 dn_always_off vss 1f $ wire
XMp80 dn_bit0_src ib vdd vdd sg13_lv_pmos w=2u l=2u m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp81 dn_bit0_onb dn_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp82 dn_bit0_onb code0_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn67 dn_bit0_onb dn_in dn_bit0_onb_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn68 dn_bit0_onb_stack code0_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp83 dn_bit0_off dn_bit0_onb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn69 dn_bit0_off dn_bit0_onb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp84 dn_ramp dn_bit0_onb dn_bit0_src vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp85 dump dn_bit0_off dn_bit0_src vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Cwire57 dn_bit0_src vss 1f $ wire
Cwire58 dn_bit0_onb vss 1f $ wire
Cwire59 dn_bit0_off vss 1f $ wire
XMp86 dn_bit1_src ib vdd vdd sg13_lv_pmos w=2u l=2u m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp87 dn_bit1_onb dn_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp88 dn_bit1_onb code1_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn70 dn_bit1_onb dn_in dn_bit1_onb_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn71 dn_bit1_onb_stack code1_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp89 dn_bit1_off dn_bit1_onb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn72 dn_bit1_off dn_bit1_onb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp90 dn_ramp dn_bit1_onb dn_bit1_src vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp91 dump dn_bit1_off dn_bit1_src vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Cwire60 dn_bit1_src vss 1f $ wire
Cwire61 dn_bit1_onb vss 1f $ wire
Cwire62 dn_bit1_off vss 1f $ wire
XMp92 dn_bit2_src ib vdd vdd sg13_lv_pmos w=2u l=2u m=4 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp93 dn_bit2_onb dn_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp94 dn_bit2_onb code2_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn73 dn_bit2_onb dn_in dn_bit2_onb_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn74 dn_bit2_onb_stack code2_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp95 dn_bit2_off dn_bit2_onb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn75 dn_bit2_off dn_bit2_onb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp96 dn_ramp dn_bit2_onb dn_bit2_src vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp97 dump dn_bit2_off dn_bit2_src vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Cwire63 dn_bit2_src vss 1f $ wire
Cwire64 dn_bit2_onb vss 1f $ wire
Cwire65 dn_bit2_off vss 1f $ wire

* dn discharge sink
XMn76 dn_sink nbias vss vss sg13_lv_nmos w=4u l=2u m=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 20u, eight units
XMn77 dn_ramp dn_fall dn_sink vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMn78 dump dn_fallb dn_sink vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Cwire66 dn_sink vss 1f $ wire

* dn ramp capacitor
XC2 dn_ramp vss cap_cmim w=20u l=20u $ 600f, 0.27 V at 8 ns full code
Cwire67 dn_ramp vss 3f $ wire

* dn comparator with auto-zero
XMp98 dn_stage1 dn_ramp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ longer L for gain
XMn79 dn_stage1 dn_ramp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMn80 dn_stage1 dn_idle dn_ramp vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp99 dn_stage1 dn_idleb dn_ramp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp100 dn_comp dn_stage1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn81 dn_comp dn_stage1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Cwire68 dn_stage1 vss 1f $ wire
Cwire69 dn_comp vss 1f $ wire

* dn start delay
XMp101 dn_late1 dn_fall vdd vdd sg13_lv_pmos w=0.6u l=0.49u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ matches comparator lag
XMn82 dn_late1 dn_fall vss vss sg13_lv_nmos w=0.3u l=0.49u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire70 dn_late1 vss 1f $ wire
XMp102 dn_late2 dn_late1 vdd vdd sg13_lv_pmos w=0.6u l=0.49u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn83 dn_late2 dn_late1 vss vss sg13_lv_nmos w=0.3u l=0.49u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire71 dn_late2 vss 1f $ wire
XMp103 dn_late3 dn_late2 vdd vdd sg13_lv_pmos w=0.6u l=0.49u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn84 dn_late3 dn_late2 vss vss sg13_lv_nmos w=0.3u l=0.49u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire72 dn_late3 vss 1f $ wire
XMp104 dn_late4 dn_late3 vdd vdd sg13_lv_pmos w=0.6u l=0.49u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn85 dn_late4 dn_late3 vss vss sg13_lv_nmos w=0.3u l=0.49u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire73 dn_late4 vss 1f $ wire
XMp105 dn_late5 dn_late4 vdd vdd sg13_lv_pmos w=0.6u l=0.49u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn86 dn_late5 dn_late4 vss vss sg13_lv_nmos w=0.3u l=0.49u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire74 dn_late5 vss 1f $ wire
XMp106 dn_late dn_late5 vdd vdd sg13_lv_pmos w=0.6u l=0.49u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn87 dn_late dn_late5 vss vss sg13_lv_nmos w=0.3u l=0.49u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire75 dn_late vss 1f $ wire

* dn output drivers
XMp107 dn_outb dn_fall vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp108 dn_outb dn_late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn88 dn_outb dn_fall dn_outb_stack vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn89 dn_outb_stack dn_late vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp109 sd dn_outb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ ring and line switches
XMn90 sd dn_outb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp110 dn_outc dn_outb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn91 dn_outc dn_outb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp111 sdb dn_outc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMn92 sdb dn_outc vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Cwire76 dn_outb vss 1f $ wire
Cwire77 dn_outc vss 1f $ wire
Cwire78 sd vss 1f $ wire
Cwire79 sdb vss 1f $ wire

.ends pulse_gen
