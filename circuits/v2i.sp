* V-to-I for the main ring control, with centering DAC
.subckt v2i vdd vss ib inp inn
+ center10 center9 center8 center7 center6 center5 center4 center3 center2 center1 center0
+ ictl_p ictl_n

* PMOS mirror, 2.5 uA a finger
XMpb ib ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=4 $ takes the 10 uA sink, long L so the copies hold their current
XMpt1 s1 ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=8 $ 20 uA tail, 2/gm about 2 % of the degeneration
XMpt2 s2 ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=8 $ as Mpt1

* input pair, wells tied to sources for headroom
* The inputs rest near 12 mV, so the drains must sit well below the gates plus
* |VT| or the pair drops into triode and loses a quarter of its gain at slow.
* Wide long loads in weak inversion hold d1 and d2 near 0.2 V.
XMp1 d1 inp s1 s1 sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=16 $ weak inversion, as much gm as the tail gives
XMp2 d2 inn s2 s2 sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=16 $ as Mp1
* Half rhigh and half rppd, about 170k, sets K_t near 0.18 %/ns. The rppd half
* tracks the bias and the rhigh half falls at 125 C and with bcs passives, where
* the main ring's current exponent is lowest. Either kind alone left one end of
* the corners and crossings 20 to 30 % off tt.
Xrdeg s1 sm vss rhigh w=0.5u l=26u b=0 $ rhigh half of the degeneration
Xrdegp sm s2 vss rppd w=0.5u l=159u b=0 $ rppd half
XMnd1 d1 d1 vss vss sg13_lv_nmos w=8u l=2u as=2.32p ad=2.32p ps=16.58u pd=16.58u m=16 $ dummy load, keeps the pair symmetric
XMnd2 d2 d2 vss vss sg13_lv_nmos w=8u l=2u as=2.32p ad=2.32p ps=16.58u pd=16.58u m=16 $ weak inversion, d2 near 0.2 V
XMnm nmc d2 vss vss sg13_lv_nmos w=8u l=2u as=2.32p ad=2.32p ps=16.58u pd=16.58u m=4 $ a quarter of the inn-side drain, 5 uA at balance
XMnmc ictl_p vcas nmc vss sg13_lv_nmos w=2.67u l=0.5u as=0.77p ad=0.77p ps=5.92u pd=5.92u m=2 $ density of Mcb, nmc near vb and d2

* floor, 17.5 uA, keeps the ring running at any input and code
XMpf nf ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=3 $ 3/8 of the floor, saves supply current
XMnfd nf nf vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=3 $ three units, as Mpf
XMnf dac nf vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=7 $ 7/3 of its diode, DAC span +18 % with bcs passives

* DAC reference, 2.5 uA into 205 units, so one unit is the 12.2 nA LSB
* At ff and 125 C the units' gate sits near 10 mV, so a plain diode reference
* would have its drain there while the units sit on the cascode near 0.16 V.
* The reference's drain is cascoded like the units instead, and a follower with
* a level shift drives the gates.
XMpr xr ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ one finger, 2.5 uA for the DAC
XMcr xr vcas nrd vss sg13_lv_nmos w=2.67u l=0.5u as=0.77p ad=0.77p ps=5.92u pd=5.92u $ as Mcb, nrd near the dac node
XMnr nrd nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=205 $ code 2047 is 10 times this
XMfl vdd xr nfl vss sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ follower, small so xr clears nrd at ff 125 C
Xrfl nfl nr vss rppd w=0.5u l=80u b=0 $ about 40k, larger leaves Mpr in triode at ss -40 C
XMfs nr nf vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ one floor unit as the follower's sink
* The reference loop through Mcr, the follower and rfl has two integrating
* poles, at xr and at the 2252 unit gates on nr, and oscillated near 32 MHz
* with growing amplitude. The series pair at xr adds a zero under the crossover.
Xrz xr xz vss rhigh w=0.5u l=36u b=0 $ about 115k, sets the zero and the loop gain at crossover
XCz xz vss cap_cmim w=18u l=18u $ 0.5 pF, zero near 3 MHz, under the crossover

* common cascode of floor and DAC
* The units run in weak inversion, where 0.3 V more on the drain adds about
* 20 % of current. The cascode holds every unit drain near the reference's
* own drain, so the ratios and the 1023 to 1024 step stay true. Its gate is
* taken from a resistor drop rather than a unit replica, because the replica
* fell to 38 mV at ff and 125 C and starved floor and units.
XMcas ictl_p vcas dac vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=8 $ floor and up to 25 uA of DAC, wide for ss 1.14 V
XMpcb vcas ib vdd vdd sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ one finger, 2.5 uA into Mcb
XMcb vcas vcas vb vss sg13_lv_nmos w=2.67u l=0.5u as=0.77p ad=0.77p ps=5.92u pd=5.92u $ density of Mcas at mid code
Xrb vb vss vss rppd w=0.5u l=116u b=0 $ about 60k, vb near 0.16 V as 2.5 uA follows 1/R
* Without it the ring's ripple on vcas shifted the running frequency by 1 %,
* which settled only after about 40 ns.
XCvc vcas vss cap_cmim w=18u l=18u $ 0.5 pF

* DAC, binary-weighted units steered at the drain
* Every switch has the multiplier of its sinks, so each unit sees the same drop.
* An off unit is steered to vdd rather than left idle, so the off switch has
* its gate 0.16 V under its source. With idle units its leakage at ff and
* 125 C was a quarter of a unit's current and took half of the upper span.
XMc10 c10 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=1024 $ 1024 DAC units
XMs10 dac center10 c10 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=1024 $ multiplier of its sinks
XMd10 vdd cb10 c10 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=1024 $ as Ms10, dumps the unit to vdd
XMc9 c9 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=512 $ 512 DAC units
XMs9 dac center9 c9 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=512 $ multiplier of its sinks
XMd9 vdd cb9 c9 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=512 $ as Ms9, dumps the unit to vdd
XMc8 c8 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=256 $ 256 DAC units
XMs8 dac center8 c8 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=256 $ multiplier of its sinks
XMd8 vdd cb8 c8 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=256 $ as Ms8, dumps the unit to vdd
XMc7 c7 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=128 $ 128 DAC units
XMs7 dac center7 c7 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=128 $ multiplier of its sinks
XMd7 vdd cb7 c7 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=128 $ as Ms7, dumps the unit to vdd
XMc6 c6 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=64 $ 64 DAC units
XMs6 dac center6 c6 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=64 $ multiplier of its sinks
XMd6 vdd cb6 c6 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=64 $ as Ms6, dumps the unit to vdd
XMc5 c5 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=32 $ 32 DAC units
XMs5 dac center5 c5 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=32 $ multiplier of its sinks
XMd5 vdd cb5 c5 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=32 $ as Ms5, dumps the unit to vdd
XMc4 c4 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=16 $ 16 DAC units
XMs4 dac center4 c4 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=16 $ multiplier of its sinks
XMd4 vdd cb4 c4 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=16 $ as Ms4, dumps the unit to vdd
XMc3 c3 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=8 $ 8 DAC units
XMs3 dac center3 c3 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=8 $ multiplier of its sinks
XMd3 vdd cb3 c3 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=8 $ as Ms3, dumps the unit to vdd
XMc2 c2 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=4 $ 4 DAC units
XMs2 dac center2 c2 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=4 $ multiplier of its sinks
XMd2 vdd cb2 c2 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=4 $ as Ms2, dumps the unit to vdd
XMc1 c1 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=2 $ 2 DAC units
XMs1 dac center1 c1 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=2 $ multiplier of its sinks
XMd1 vdd cb1 c1 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u m=2 $ as Ms1, dumps the unit to vdd
XMc0 c0 nr vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ one DAC unit, the LSB
XMs0 dac center0 c0 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ multiplier of its sinks
XMd0 vdd cb0 c0 vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as Ms0, dumps the unit to vdd

* bit inverters for the dump switches
XMib10p cb10 center10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic only
XMib10n cb10 center10 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ logic only
XMib9p cb9 center9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic only
XMib9n cb9 center9 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ logic only
XMib8p cb8 center8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic only
XMib8n cb8 center8 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ logic only
XMib7p cb7 center7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic only
XMib7n cb7 center7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ logic only
XMib6p cb6 center6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic only
XMib6n cb6 center6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ logic only
XMib5p cb5 center5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic only
XMib5n cb5 center5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ logic only
XMib4p cb4 center4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic only
XMib4n cb4 center4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ logic only
XMib3p cb3 center3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic only
XMib3n cb3 center3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ logic only
XMib2p cb2 center2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic only
XMib2n cb2 center2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ logic only
XMib1p cb1 center1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic only
XMib1n cb1 center1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ logic only
XMib0p cb0 center0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic only
XMib0n cb0 center0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ logic only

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
Cw_xr xr vss 2f $ wire
Cw_nfl nfl vss 1f $ wire
Cw_nrd nrd vss 2f $ wire
Cw_xz xz vss 1f $ wire
Cw_sm sm vss 1f $ wire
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
Cw_cb10 cb10 vss 1f $ wire
Cw_cb9 cb9 vss 1f $ wire
Cw_cb8 cb8 vss 1f $ wire
Cw_cb7 cb7 vss 1f $ wire
Cw_cb6 cb6 vss 1f $ wire
Cw_cb5 cb5 vss 1f $ wire
Cw_cb4 cb4 vss 1f $ wire
Cw_cb3 cb3 vss 1f $ wire
Cw_cb2 cb2 vss 1f $ wire
Cw_cb1 cb1 vss 1f $ wire
Cw_cb0 cb0 vss 1f $ wire
Cw_ictl_p ictl_p vss 30f $ wire
Cw_ictl_n ictl_n vss 20f $ wire
.ends v2i
