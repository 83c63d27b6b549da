* tri-state phase-frequency detector
.subckt pfd vdd vss ref fb rst up dn upb dnb lead wide

* input clock phases
XMp1 refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn1 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp2 refc refb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn2 refc refb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp3 fbb fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn3 fbb fb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp4 ref_dummy ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ matches the lead tap on fb
XMn4 ref_dummy ref vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp5 fbc fbb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn5 fbc fbb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp6 fbb_lead fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn6 fbb_lead fb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp7 fb_lead fbb_lead vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn7 fb_lead fbb_lead vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp8 fbc_dummy fbc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ matches lead flop on refc
XMn8 fbc_dummy fbc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp9 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn9 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp10 rstc rstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn10 rstc rstb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Cwire1 refb vss 1f $ wire
Cwire2 refc vss 1f $ wire
Cwire3 fbb vss 1f $ wire
Cwire4 fbc vss 1f $ wire
Cwire5 fbb_lead vss 1f $ wire
Cwire6 fb_lead vss 1f $ wire
Cwire7 ref_dummy vss 1f $ wire
Cwire8 fbc_dummy vss 1f $ wire
Cwire9 rstb vss 1f $ wire
Cwire10 rstc vss 1f $ wire

* up and down flops
XMp11 up_master refc vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ D tied high
XMp12 up_masterb up_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp13 up_masterb clearb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn11 up_masterb up_master up_masterb_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn12 up_masterb_stack clearb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn13 up_master clear vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ ratioed, clears master at once
XMp14 up_master_cp up_masterb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp15 up_master refb up_master_cp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn14 up_master refc up_master_cn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn15 up_master_cn up_masterb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn16 up_slave refc up_masterb vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp16 up_slave refb up_masterb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp17 qup_stack up_slave vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMp18 qup clear qup_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMn17 qup up_slave vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn18 qup clear vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp19 up_slave_cp qup vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp20 up_slave refc up_slave_cp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn19 up_slave refb up_slave_cn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn20 up_slave_cn qup vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire11 up_master vss 0.5f $ wire
Cwire12 up_masterb vss 0.5f $ wire
Cwire13 up_slave vss 0.5f $ wire
Cwire14 qup vss 0.5f $ wire
XMp21 dn_master fbc vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ D tied high
XMp22 dn_masterb dn_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp23 dn_masterb clearb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn21 dn_masterb dn_master dn_masterb_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn22 dn_masterb_stack clearb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn23 dn_master clear vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ ratioed, clears master at once
XMp24 dn_master_cp dn_masterb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp25 dn_master fbb dn_master_cp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn24 dn_master fbc dn_master_cn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn25 dn_master_cn dn_masterb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn26 dn_slave fbc dn_masterb vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp26 dn_slave fbb dn_masterb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp27 qdn_stack dn_slave vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMp28 qdn clear qdn_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMn27 qdn dn_slave vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn28 qdn clear vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp29 dn_slave_cp qdn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp30 dn_slave fbc dn_slave_cp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn29 dn_slave fbb dn_slave_cn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn30 dn_slave_cn qdn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire15 dn_master vss 0.5f $ wire
Cwire16 dn_masterb vss 0.5f $ wire
Cwire17 dn_slave vss 0.5f $ wire
Cwire18 qdn vss 0.5f $ wire

* reset path
XMp31 clear_pu qup vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp32 clear_pu qdn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp33 clear_fast_b rstc clear_pu vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMn31 clear_fast_b qup clear_pd vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn32 clear_pd qdn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn33 clear_fast_b rstc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XR1 clear_fast_b clear_slow_b vss rppd w=0.5u l=1u b=0 $ token RC, room to trim the reset width
XC1 clear_slow_b vss cap_cmim w=1.14u l=1.14u
XMp34 clear clear_slow_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ drives both flops
XMn34 clear clear_slow_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp35 clearb clear vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn35 clearb clear vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Cwire19 clear_pu vss 1f $ wire
Cwire20 clear_pd vss 1f $ wire
Cwire21 clear_fast_b vss 1f $ wire
Cwire22 clear_slow_b vss 1f $ wire
Cwire23 clear vss 1f $ wire
Cwire24 clearb vss 1f $ wire

* lead flop
XMn36 lead_master refb fb_lead vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp36 lead_master refc fb_lead vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp37 lead_masterb lead_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp38 lead_masterb rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn37 lead_masterb lead_master lead_masterb_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn38 lead_masterb_stack rstb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn39 lead_master rstc vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ ratioed, clears master at once
XMp39 lead_master_cp lead_masterb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp40 lead_master refb lead_master_cp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn40 lead_master refc lead_master_cn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn41 lead_master_cn lead_masterb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn42 lead_slave refc lead_masterb vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp41 lead_slave refb lead_masterb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp42 qlead_stack lead_slave vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMp43 qlead rstc qlead_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMn43 qlead lead_slave vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn44 qlead rstc vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp44 lead_slave_cp qlead vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp45 lead_slave refc lead_slave_cp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn45 lead_slave refb lead_slave_cn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn46 lead_slave_cn qlead vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire25 lead_master vss 0.5f $ wire
Cwire26 lead_masterb vss 0.5f $ wire
Cwire27 lead_slave vss 0.5f $ wire
Cwire28 qlead vss 0.5f $ wire
XMp46 leadb qlead vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn47 leadb qlead vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp47 lead leadb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn48 lead leadb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Cwire29 leadb vss 1f $ wire
Cwire30 lead vss 1f $ wire

* pulse width check
XMp48 any qupb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp49 any qdnb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn49 any qupb any_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn50 any_stack qdnb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XR2 any any_slow vss rppd w=0.5u l=40u b=0 $ RC sets the 0.5 ns limit
XC2 any_slow vss cap_cmim w=3u l=3u
XMp50 any_late_b any_slow vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn51 any_late_b any_slow vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp51 any_late any_late_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn52 any_late any_late_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp52 any_fall any vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn53 any_fall any vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp53 any_fall_b any_fall vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn54 any_fall_b any_fall vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Cwire31 any vss 1f $ wire
Cwire32 any_slow vss 1f $ wire
Cwire33 any_late_b vss 1f $ wire
Cwire34 any_late vss 1f $ wire
Cwire35 any_fall vss 1f $ wire
Cwire36 any_fall_b vss 1f $ wire
XMn55 wide_master any_fall_b any_late vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp54 wide_master any_fall any_late vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp55 wide_masterb wide_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp56 wide_masterb rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn56 wide_masterb wide_master wide_masterb_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn57 wide_masterb_stack rstb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn58 wide_master rstc vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ ratioed, clears master at once
XMp57 wide_master_cp wide_masterb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp58 wide_master any_fall_b wide_master_cp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn59 wide_master any_fall wide_master_cn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn60 wide_master_cn wide_masterb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn61 wide_slave any_fall wide_masterb vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp59 wide_slave any_fall_b wide_masterb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp60 qwide_stack wide_slave vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMp61 qwide rstc qwide_stack vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMn62 qwide wide_slave vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn63 qwide rstc vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp62 wide_slave_cp qwide vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp63 wide_slave any_fall wide_slave_cp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn64 wide_slave any_fall_b wide_slave_cn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMn65 wide_slave_cn qwide vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cwire37 wide_master vss 0.5f $ wire
Cwire38 wide_masterb vss 0.5f $ wire
Cwire39 wide_slave vss 0.5f $ wire
Cwire40 qwide vss 0.5f $ wire
XMp64 wideb qwide vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn66 wideb qwide vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMp65 wide wideb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn67 wide wideb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Cwire41 wideb vss 1f $ wire
Cwire42 wide vss 1f $ wire

* output drivers
XMp66 qupb qup vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
XMn68 qupb qup vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u
XMp67 up qupb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ ripple filter or pulse_gen
XMn69 up qupb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp68 qupc qupb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn70 qupc qupb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp69 upb qupc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMn71 upb qupc vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Cwire43 qupb vss 1f $ wire
Cwire44 qupc vss 1f $ wire
Cwire45 up vss 1f $ wire
Cwire46 upb vss 1f $ wire
XMp70 qdnb qdn vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
XMn72 qdnb qdn vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u
XMp71 dn qdnb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ ripple filter or pulse_gen
XMn73 dn qdnb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp72 qdnc qdnb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn74 qdnc qdnb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp73 dnb qdnc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMn75 dnb qdnc vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Cwire47 qdnb vss 1f $ wire
Cwire48 qdnc vss 1f $ wire
Cwire49 dn vss 1f $ wire
Cwire50 dnb vss 1f $ wire

.ends pfd
