* V-to-I for the main ring control, with centering DAC
.subckt v2i vdd vss ib inp inn
+ center10 center9 center8 center7 center6 center5 center4 center3 center2 center1 center0
+ ictl_p ictl_n

* PMOS mirror, 2.5 uA a finger
XMpb ib ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=4 $ takes the 10 uA sink, long L so the copies hold their current
XMpt1 s1 ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=8 $ 20 uA tail, 2/gm about a quarter of rdeg
XMpt2 s2 ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=8 $ as Mpt1

* input pair, wells tied to sources for headroom
* The inputs rest near 12 mV, so the drains must sit well below the gates plus
* |VT| or the pair drops into triode and loses a quarter of its gain at slow.
* Wide long loads in weak inversion hold d1 and d2 near 0.2 V.
XMp1 d1 inp s1 s1 sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=16 $ weak inversion, as much gm as the tail gives
XMp2 d2 inn s2 s2 sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=16 $ as Mp1
* rhigh falls by a fifth from 27 to 125 C, which makes up for the main ring's
* lower current exponent at slow. An rppd here tracks the bias and left slow 25 % low.
Xrdeg s1 s2 vss rhigh w=0.5u l=6.4u b=0 $ about 18k, sets K_t
XMnd1 d1 d1 vss vss sg13_lv_nmos w=8u l=2u as=2.32p ad=2.32p ps=16.58u pd=16.58u m=16 $ dummy load, keeps the pair symmetric
XMnd2 d2 d2 vss vss sg13_lv_nmos w=8u l=2u as=2.32p ad=2.32p ps=16.58u pd=16.58u m=16 $ weak inversion, d2 near 0.2 V
XMnm nmc d2 vss vss sg13_lv_nmos w=8u l=2u as=2.32p ad=2.32p ps=16.58u pd=16.58u m=4 $ a quarter of the inn-side drain, 5 uA at balance
XMnmc ictl_p vcas nmc vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=4 $ wide, so Mnm keeps its drain voltage at 125 C

* floor, 20 uA, keeps the ring running at any input and code
XMpf nf ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=3 $ 3/8 of the floor, saves supply current
XMnfd nf nf vss vss sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u m=3 $ three units, as Mpf
XMnf dac nf vss vss sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u m=8 $ 8/3 of its diode to save supply current

* DAC reference, 2.5 uA into 205 units, so one unit is the 12.2 nA LSB
XMpr nr ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ one finger, 2.5 uA for the DAC
XMnr nr nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=205 $ code 2047 reaches +16 % at slow

* common cascode of floor and DAC
* The units run in weak inversion, where 0.3 V more on the drain adds about
* 20 % of current. The cascode holds every unit drain near the reference's
* own drain, so the ratios and the 1023 to 1024 step stay true.
XMcas ictl_p vcas dac vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=4 $ carries the floor and up to 25 uA of DAC
XMpcb vcas ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ one finger, 2.5 uA into Mcb
XMcb vcas vcas vb vss sg13_lv_nmos w=1.6u l=0.5u as=0.464p ad=0.464p ps=3.78u pd=3.78u $ cascode density at mid code
XMdb vb vb vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=205 $ copy of the reference

* DAC, binary-weighted units switched at the drain
* Every switch has the multiplier of its sinks, so each unit sees the same drop
* and the same off leakage, and both stay linear in the code.
XMc10 c10 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=1024 $ 1024 DAC units
XMs10 dac center10 c10 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=1024 $ multiplier of its sinks
XMc9 c9 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=512 $ 512 DAC units
XMs9 dac center9 c9 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=512 $ multiplier of its sinks
XMc8 c8 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=256 $ 256 DAC units
XMs8 dac center8 c8 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=256 $ multiplier of its sinks
XMc7 c7 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=128 $ 128 DAC units
XMs7 dac center7 c7 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=128 $ multiplier of its sinks
XMc6 c6 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=64 $ 64 DAC units
XMs6 dac center6 c6 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=64 $ multiplier of its sinks
XMc5 c5 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=32 $ 32 DAC units
XMs5 dac center5 c5 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=32 $ multiplier of its sinks
XMc4 c4 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=16 $ 16 DAC units
XMs4 dac center4 c4 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=16 $ multiplier of its sinks
XMc3 c3 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=8 $ 8 DAC units
XMs3 dac center3 c3 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=8 $ multiplier of its sinks
XMc2 c2 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=4 $ 4 DAC units
XMs2 dac center2 c2 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=4 $ multiplier of its sinks
XMc1 c1 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=2 $ 2 DAC units
XMs1 dac center1 c1 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=2 $ multiplier of its sinks
XMc0 c0 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ one DAC unit, the LSB
XMs0 dac center0 c0 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ multiplier of its sinks

* control outputs, 1/24 of the ring's starving devices
* Keep these copies at 1/24. At 1/48 the ring's start kicks ictl_p and ictl_n
* for over 15 ns and the osc bench reads 2.7 % high.
XMpp ictl_p ictl_p vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 1/24 of a stage PMOS starver
XMpm ictl_n ictl_p vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ as Mpp, copies ictl_p into ictl_n
XMnn ictl_n ictl_n vss vss sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 1/24 of a stage NMOS starver

* wire
Cw_ib ib vss 2f $ wire
Cw_s1 s1 vss 2f $ wire
Cw_s2 s2 vss 2f $ wire
Cw_d1 d1 vss 2f $ wire
Cw_d2 d2 vss 2f $ wire
Cw_nmc nmc vss 1f $ wire
Cw_nf nf vss 2f $ wire
Cw_nr nr vss 5f $ wire
Cw_dac dac vss 3f $ wire
Cw_vcas vcas vss 2f $ wire
Cw_vb vb vss 1f $ wire
Cw_c10 c10 vss 0.5f $ wire
Cw_c9 c9 vss 0.5f $ wire
Cw_c8 c8 vss 0.5f $ wire
Cw_c7 c7 vss 0.5f $ wire
Cw_c6 c6 vss 0.5f $ wire
Cw_c5 c5 vss 0.5f $ wire
Cw_c4 c4 vss 0.5f $ wire
Cw_c3 c3 vss 0.5f $ wire
Cw_c2 c2 vss 0.5f $ wire
Cw_c1 c1 vss 0.5f $ wire
Cw_c0 c0 vss 0.5f $ wire
Cw_ictl_p ictl_p vss 30f $ wire
Cw_ictl_n ictl_n vss 20f $ wire
.ends v2i
