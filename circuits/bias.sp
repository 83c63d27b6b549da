* beta-multiplier bias, 10 uA sinks
.subckt bias vdd vss en ib_iring ib_vcdl ib_v2i ib_pgen ib_buf

* enable inverter
XMpen enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnen enb en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* core, 5 uA a branch
XMn1 vn vn vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ long L for mirror accuracy
XMn2 vp vn rs vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=4 $ 4x Mn1
XMp1 vn vp vdd vdd sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=2
XMp2 vp vp vdd vdd sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=2
Xr1 rs vss vss rppd w=0.5u l=40u b=0 $ sets the core current

* start-up
XMpsu su enb vdd vdd sg13_lv_pmos w=0.15u l=8u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ weak pull-up
XMnsu su vn vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMnsd su enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMnst vp su vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* shutdown
XMpoff vp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnoff vn enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* output sinks, 2x Mn1
XMn_iring ib_iring vn vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=2
XMn_vcdl ib_vcdl vn vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=2
XMn_v2i ib_v2i vn vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=2
XMn_pgen ib_pgen vn vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=2
XMn_buf ib_buf vn vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=2

* wire
Cw_enb enb vss 2f $ wire
Cw_vn vn vss 2f $ wire
Cw_vp vp vss 2f $ wire
Cw_rs rs vss 2f $ wire
Cw_su su vss 2f $ wire
Cw_iring ib_iring vss 10f $ wire
Cw_vcdl ib_vcdl vss 10f $ wire
Cw_v2i ib_v2i vss 10f $ wire
Cw_pgen ib_pgen vss 10f $ wire
Cw_buf ib_buf vss 10f $ wire
.ends bias
