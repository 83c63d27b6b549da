* V-to-I for the main ring control
.subckt v2i vdd vss ib inp inn
+ center10 center9 center8 center7 center6 center5 center4 center3 center2 center1 center0
+ ictl_p ictl_n

* bias input and tails, 20 uA each
XMpb ib ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=4 $ long L so the tails hold their current
XMpt1 s1 ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=8
XMpt2 s2 ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=8

* input pair, wells tied to sources for headroom
XMp1 d1 inp s1 s1 sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=4
XMp2 d2 inn s2 s2 sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=4
Xrdeg s1 s2 vss rppd w=0.5u l=112u b=0 $ sets the fine span

* pair loads, weak inversion to keep the drains low
XMnd1 d1 d1 vss vss sg13_lv_nmos w=2.5u l=0.5u as=0.725p ad=0.725p ps=5.58u pd=5.58u m=12
XMnd2 d2 d2 vss vss sg13_lv_nmos w=2.5u l=0.5u as=0.725p ad=0.725p ps=5.58u pd=5.58u m=12

* floor current, 10 uA
XMpf nf ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=4
XMnf nf nf vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=2

* control current, floor plus inn-side drain
XMnfx ictl_p nf vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=2
XMnm ictl_p d2 vss vss sg13_lv_nmos w=2.5u l=0.5u as=0.725p ad=0.725p ps=5.58u pd=5.58u m=12
XMpp ictl_p ictl_p vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 1/24 of the ring's starving PMOS
XMpm ictl_n ictl_p vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMnn ictl_n ictl_n vss vss sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 1/24 of the ring's starving NMOS

* wire
Cw_ib ib vss 2f $ wire
Cw_s1 s1 vss 2f $ wire
Cw_s2 s2 vss 2f $ wire
Cw_d1 d1 vss 2f $ wire
Cw_d2 d2 vss 2f $ wire
Cw_nf nf vss 2f $ wire
Cw_ictl_p ictl_p vss 20f $ wire
Cw_ictl_n ictl_n vss 20f $ wire
.ends v2i
