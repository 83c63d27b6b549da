* temperature-compensated bias, 10 uA sinks
.subckt bias vdd vss en ib_iring ib_vcdl ib_v2i ib_pgen ib_buf ib_pfd

* enable inverter
XMpen enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic only, twice Mnen
XMnen enb en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, static enable

* PTAT core, 5 uA a branch
XMn1 vn vn vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide, weak inversion
XMn2 vp vn rs vss sg13_lv_nmos w=8u l=1u m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 8x Mn1, n VT ln 8 across r1
XMp1 vn vp vdd vdd sg13_lv_pmos w=1u l=2u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight mirror units
XMp2 vp vp vdd vdd sg13_lv_pmos w=1u l=2u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Mp1, matched pair
Xr1 rs vss vss rppd w=1u l=70u b=0 $ sets the PTAT current

* CTAT core, I = VGS(Mn3)/r2
* Mn3 runs on a copy of the PTAT current, so this loop needs no start-up of its own.
XMp3 cb vp vdd vdd sg13_lv_pmos w=1u l=2u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Mp1, PTAT copy for Mn3
XMn3 cb ca vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, steep VGS
XMn4 vc cb vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ second loop stage, carries the r2 current
XMp4 vc vc vdd vdd sg13_lv_pmos w=1u l=2u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight mirror units
XMp5 ca vc vdd vdd sg13_lv_pmos w=1u l=2u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Mp4, 1:1 into r2
Xr2 ca vss vss rppd w=0.5u l=115u b=0 $ sets the CTAT current
* Without the Miller capacitor the loop oscillated near 2 MHz after a few hundred
* microseconds. It splits the poles at cb and ca.
XCc cb ca cap_cmim w=18u l=18u $ 0.5 pF

* start-up
XMpsu su enb vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ weak pull-up
XMnsu su vn vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as Mn1, wins at low vn
XMnsd su enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds su low when off
XMnst vp su vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ small injector, off once the core runs

* shutdown
XMpoffp vp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum-length switch, static
XMpoffc vc en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as Mpoffp
XMnoffn vn enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum-length switch, static
XMnoffb cb enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as Mnoffn

* flat mix for ring, line, pulse generator and buffer
* Units are eighths of each core current. The ratio of PTAT to CTAT units sets
* the drift of the outputs, the sum their level.
XMpa sa vp vdd vdd sg13_lv_pmos w=1u l=2u m=7 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 7 PTAT units, Mpg adds the 8th
XMca sa vc vdd vdd sg13_lv_pmos w=1u l=2u m=12 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 12 CTAT units
XMna sa sa src_a vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:1 with the sinks
Xrs_a src_a vss vss rppd w=0.5u l=38u b=0 $ 0.2 V, a third of the sink noise and gate sensitivity

* falling mix for the V-to-I, offsets the main ring's own rise
XMpb sb vp vdd vdd sg13_lv_pmos w=1u l=2u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 PTAT units
XMcb sb vc vdd vdd sg13_lv_pmos w=1u l=2u m=17 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 17 CTAT units
XMnb sb sb src_b vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as Mna, 1:1 with the sink
Xrs_b src_b vss vss rppd w=0.5u l=38u b=0 $ as rs_a, 0.2 V

* low-pass for ring and line
* The series devices get their gate from a diode stacked on sa, so their
* resistance tracks the diode current and they carry little gate current. With
* the gates at vdd they leaked enough to move the output by 15 % at fast.
XMpg vg vp vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one PTAT unit
XMdg vg vg sa vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 0.35 V above sa
XMr1 sa vg f1 vss sg13_lv_nmos w=0.15u l=25u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ six in series, corner 0.8 to 2.5 kHz
XMr2 f1 vg f2 vss sg13_lv_nmos w=0.15u l=25u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ as Mr1
XMr3 f2 vg f3 vss sg13_lv_nmos w=0.15u l=25u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ as Mr1
XMr4 f3 vg f4 vss sg13_lv_nmos w=0.15u l=25u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ as Mr1
XMr5 f4 vg f5 vss sg13_lv_nmos w=0.15u l=25u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ as Mr1
XMr6 f5 vg nf vss sg13_lv_nmos w=0.15u l=25u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ as Mr1
* The capacitor is a PMOS with its well at vss. An NMOS gate capacitor of the
* same value leaked about 3 nA, which dropped 20 mV or more across the series devices.
XMcf vss nf vss vss sg13_lv_pmos w=20u l=20u m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ about 4.4 pF

* start-up bypass of the low-pass
* From a drained filter the series devices took up to 0.7 ms to charge the
* capacitor, longer than the wait before the integrator trim search. A timer on
* a PTAT copy shorts the low-pass for 25 to 80 us after the core starts, long
* enough for the core's own ringing to die out, and is reset while en is low.
* Once it has run, Mpt in triode holds tq at vdd. A keeper there latched and
* broke a trim-lock deck's operating point at fast, so there is none.
XMpt tq vp vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ about 8 nA
XCt tq vss cap_cmim w=21u l=21u $ 0.68 pF, no gate leakage near vdd
XMnt tq enb vss vss sg13_lv_nmos w=0.15u l=4u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ reset, long so that it leaks well under the timer current at 125 C
XMpi1 byp tq vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic only
XMni1 byp tq vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum
XMpi2 bypb byp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic only
XMni2 bypb byp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum
XMsn sa byp nf vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long, leaks little when off, charges 4.4 pF in under 1 us
XMsp sa bypb nf vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as Msn, conducts near sa's level

* outputs, 10 uA sinks, degenerated as Mna and Mnb
XMo_iring ib_iring nf src_iring vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ W/L 4 keeps sa low, 16 um2 of gate leaks little
Xrs_iring src_iring vss vss rppd w=0.5u l=38u b=0 $ as rs_a, 0.2 V
XMo_vcdl ib_vcdl nf src_vcdl vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as Mo_iring, same filtered gate
Xrs_vcdl src_vcdl vss vss rppd w=0.5u l=38u b=0 $ as rs_a
XMo_pgen ib_pgen sa src_pgen vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:1 with Mna
Xrs_pgen src_pgen vss vss rppd w=0.5u l=38u b=0 $ as rs_a
XMo_buf ib_buf sa src_buf vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:1 with Mna
Xrs_buf src_buf vss vss rppd w=0.5u l=38u b=0 $ as rs_a
XMo_v2i ib_v2i sb src_v2i vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:1 with Mnb
Xrs_v2i src_v2i vss vss rppd w=0.5u l=38u b=0 $ as rs_b

* gate line for the reset delay of both detectors
* The diode sits here so that the two detectors can share one line.
XMo_pfd ib_pfd sa src_pfd vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:1 with Mna
Xrs_pfd src_pfd vss vss rppd w=0.5u l=38u b=0 $ as rs_a
XMd_pfd ib_pfd ib_pfd vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ reference for the detectors' starved pull-up

* wire
Cw_enb enb vss 2f $ wire
Cw_vn vn vss 5f $ wire
Cw_vp vp vss 10f $ wire
Cw_rs rs vss 3f $ wire
Cw_cb cb vss 2f $ wire
Cw_ca ca vss 3f $ wire
Cw_vc vc vss 10f $ wire
Cw_su su vss 2f $ wire
Cw_sa sa vss 5f $ wire
Cw_sb sb vss 3f $ wire
Cw_vg vg vss 3f $ wire
Cw_f1 f1 vss 1f $ wire
Cw_f2 f2 vss 1f $ wire
Cw_f3 f3 vss 1f $ wire
Cw_f4 f4 vss 1f $ wire
Cw_f5 f5 vss 1f $ wire
Cw_nf nf vss 3f $ wire
Cw_tq tq vss 1f $ wire
Cw_byp byp vss 1f $ wire
Cw_bypb bypb vss 1f $ wire
Cw_src_a src_a vss 2f $ wire
Cw_src_b src_b vss 2f $ wire
Cw_src_iring src_iring vss 2f $ wire
Cw_src_vcdl src_vcdl vss 2f $ wire
Cw_src_pgen src_pgen vss 2f $ wire
Cw_src_buf src_buf vss 2f $ wire
Cw_src_v2i src_v2i vss 2f $ wire
Cw_src_pfd src_pfd vss 2f $ wire
Cw_iring ib_iring vss 10f $ wire
Cw_vcdl ib_vcdl vss 10f $ wire
Cw_v2i ib_v2i vss 10f $ wire
Cw_pgen ib_pgen vss 10f $ wire
Cw_buf ib_buf vss 10f $ wire
Cw_pfd ib_pfd vss 20f $ wire, runs to both detectors
.ends bias
