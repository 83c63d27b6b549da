* main ring, 3 pseudo-differential starved stages with band bank
.subckt main_ring vdd vss ictl_p ictl_n band3 band2 band1 band0 en outp outn

* enable inverter
XMpen enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ logic only, twice Mnen
XMnen enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum-length logic, static enable

* stage 1
* With en low, p1 is held high and the latch pulls n1 low, so the ring
* stops in one defined state and restarts cleanly from it.
XMps1 top1 ictl_p vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=24 $ 24x ictl_p diode
XMns1 bot1 ictl_n vss vss sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=24 $ 24x ictl_n diode
XMpa1 p1 outp top1 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=6 $ 3x stage, keeps f close to I at slow
XMna1 p1 outp sen vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=6 $ 2x, in series with enable
XMnse sen en bot1 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=6 $ as Mna1, in series with it
XMppe p1 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ holds p1 high when off
XMpse sep enb top1 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=12 $ as Mpb1, in series with it
XMpb1 n1 outn sep vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=12 $ 2x, in series with enable
XMnb1 n1 outn bot1 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=3 $ 3x stage, no enable in series
XMpl1a p1 n1 top1 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=3 $ latch, a weaker one cuts the span at slow
XMnl1a p1 n1 bot1 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=3 $ latch, 1:2 like the inverters
XMpl1b n1 p1 top1 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=3 $ as Mpl1a
XMnl1b n1 p1 bot1 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=3 $ as Mnl1a

* stage 2
XMps2 top2 ictl_p vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=24 $ as stage 1
XMns2 bot2 ictl_n vss vss sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=24 $ as stage 1
XMpa2 p2 p1 top2 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=6 $ 3x stage, as Mpa1
XMna2 p2 p1 bot2 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=3 $ 3x stage, half Mpa2
XMpb2 n2 n1 top2 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=6 $ as Mpa2
XMnb2 n2 n1 bot2 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=3 $ as Mna2
XMpl2a p2 n2 top2 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=3 $ as stage 1
XMnl2a p2 n2 bot2 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=3 $ as stage 1
XMpl2b n2 p2 top2 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=3 $ as stage 1
XMnl2b n2 p2 bot2 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=3 $ as stage 1

* stage 3
XMps3 top3 ictl_p vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=24 $ as stage 2
XMns3 bot3 ictl_n vss vss sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=24 $ as stage 2
XMpa3 outp p2 top3 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=6 $ as stage 2
XMna3 outp p2 bot3 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=3 $ as stage 2
XMpb3 outn n2 top3 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=6 $ as stage 2
XMnb3 outn n2 bot3 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=3 $ as stage 2
XMpl3a outp outn top3 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=3 $ as stage 2
XMnl3a outp outn bot3 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=3 $ as stage 2
XMpl3b outn outp top3 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=3 $ as stage 2
XMnl3b outn outp bot3 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=3 $ as stage 2

* band decoder, pass-gate muxes for t2..t14 (t8 is band3)
XMpi1 b1b band1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, static band bit
XMni1 b1b band1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, static band bit
XMpi2 b2b band2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, static band bit
XMni2 b2b band2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, static band bit
XMp4h t4 b2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, holds a static line
XMn4 t4 b2b band3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum pass gate, static select
XMp4 t4 band2 band3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum pass gate, static select
XMn12l t12 b2b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds a static line
XMn12 t12 band2 band3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum pass gate, static select
XMp12 t12 b2b band3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum pass gate, static select
XMp2h t2 b1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum, holds a static line
XMn2 t2 b1b t4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum pass gate, static select
XMp2 t2 band1 t4 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum pass gate, static select
XMn6a t6 band1 t4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum pass gate, static select
XMp6a t6 b1b t4 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum pass gate, static select
XMn6b t6 b1b band3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum pass gate, static select
XMp6b t6 band1 band3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum pass gate, static select
XMn10a t10 band1 band3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum pass gate, static select
XMp10a t10 b1b band3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum pass gate, static select
XMn10b t10 b1b t12 vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum pass gate, static select
XMp10b t10 band1 t12 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum pass gate, static select
XMn14l t14 b1b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds a static line
XMn14 t14 band1 t12 vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum pass gate, static select
XMp14 t14 b1b t12 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum pass gate, static select

* band bank, band 0 fastest
* Unit k is a cmim pair on one stage, switched in for band >= k by NMOS between its
* bottom plates. Even units use line t_k. Odd units use t_(k+1), or t_(k-1) and band0
* with t_(k-1) at both ends, so band0 alone never hangs a channel on an off unit.
* Keep the minimum NMOS from x to vss gated by y. Without it gate leakage floats an
* on unit up towards vdd and its switch opens.
* unit 1, stage 1
XCx1 p1 x1 cap_cmim w=5.993u l=5.993u $ sizes graded by simulation
XCy1 n1 y1 cap_cmim w=5.993u l=5.993u $ pair of Cx1
XMlk1 x1 y1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw1_1 x1 t2 y1 vss sg13_lv_nmos w=0.72u l=0.13u as=0.2088p ad=0.2088p ps=2.02u pd=2.02u $ follows the cap, 0.02 um per um2
XMsw1_2 x1 band0 y1 vss sg13_lv_nmos w=0.72u l=0.13u as=0.2088p ad=0.2088p ps=2.02u pd=2.02u $ band0 path, as Msw1_1
* unit 2, stage 2
XCx2 p2 x2 cap_cmim w=5.903u l=5.903u $ graded for even band steps
XCy2 n2 y2 cap_cmim w=5.903u l=5.903u $ pair of Cx2
XMlk2 x2 y2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw2_1 x2 t2 y2 vss sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u $ follows the cap, 0.02 um per um2
* unit 3, stage 3
XCx3 outp x3 cap_cmim w=6.602u l=6.602u $ graded for even band steps
XCy3 outn y3 cap_cmim w=6.602u l=6.602u $ pair of Cx3
XMlk3 x3 y3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw3_1 x3 t4 y3 vss sg13_lv_nmos w=0.87u l=0.13u as=0.2523p ad=0.2523p ps=2.32u pd=2.32u $ follows the cap, 0.02 um per um2
XMsw3_2 x3 t2 s3_1 vss sg13_lv_nmos w=2.62u l=0.13u as=0.7598p ad=0.7598p ps=5.82u pd=5.82u $ three in series at 3x Msw3_1
XMsw3_3 s3_1 band0 s3_2 vss sg13_lv_nmos w=2.62u l=0.13u as=0.7598p ad=0.7598p ps=5.82u pd=5.82u $ three in series at 3x Msw3_1
XMsw3_4 s3_2 t2 y3 vss sg13_lv_nmos w=2.62u l=0.13u as=0.7598p ad=0.7598p ps=5.82u pd=5.82u $ three in series at 3x Msw3_1
* unit 4, stage 1
XCx4 p1 x4 cap_cmim w=6.535u l=6.535u $ graded for even band steps
XCy4 n1 y4 cap_cmim w=6.535u l=6.535u $ pair of Cx4
XMlk4 x4 y4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw4_1 x4 t4 y4 vss sg13_lv_nmos w=0.85u l=0.13u as=0.2465p ad=0.2465p ps=2.28u pd=2.28u $ follows the cap, 0.02 um per um2
* unit 5, stage 2
XCx5 p2 x5 cap_cmim w=6.798u l=6.798u $ graded for even band steps
XCy5 n2 y5 cap_cmim w=6.798u l=6.798u $ pair of Cx5
XMlk5 x5 y5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw5_1 x5 t6 y5 vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u $ follows the cap, 0.02 um per um2
XMsw5_2 x5 t4 s5_1 vss sg13_lv_nmos w=2.77u l=0.13u as=0.8033p ad=0.8033p ps=6.12u pd=6.12u $ three in series at 3x Msw5_1
XMsw5_3 s5_1 band0 s5_2 vss sg13_lv_nmos w=2.77u l=0.13u as=0.8033p ad=0.8033p ps=6.12u pd=6.12u $ three in series at 3x Msw5_1
XMsw5_4 s5_2 t4 y5 vss sg13_lv_nmos w=2.77u l=0.13u as=0.8033p ad=0.8033p ps=6.12u pd=6.12u $ three in series at 3x Msw5_1
* unit 6, stage 3
XCx6 outp x6 cap_cmim w=7.098u l=7.098u $ graded for even band steps
XCy6 outn y6 cap_cmim w=7.098u l=7.098u $ pair of Cx6
XMlk6 x6 y6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw6_1 x6 t6 y6 vss sg13_lv_nmos w=1.01u l=0.13u as=0.2929p ad=0.2929p ps=2.6u pd=2.6u $ follows the cap, 0.02 um per um2
* unit 7, stage 1
XCx7 p1 x7 cap_cmim w=7.465u l=7.465u $ graded for even band steps
XCy7 n1 y7 cap_cmim w=7.465u l=7.465u $ pair of Cx7
XMlk7 x7 y7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw7_1 x7 band3 y7 vss sg13_lv_nmos w=1.11u l=0.13u as=0.3219p ad=0.3219p ps=2.8u pd=2.8u $ follows the cap, 0.02 um per um2
XMsw7_2 x7 t6 s7_1 vss sg13_lv_nmos w=3.34u l=0.13u as=0.9686p ad=0.9686p ps=7.26u pd=7.26u $ three in series at 3x Msw7_1
XMsw7_3 s7_1 band0 s7_2 vss sg13_lv_nmos w=3.34u l=0.13u as=0.9686p ad=0.9686p ps=7.26u pd=7.26u $ three in series at 3x Msw7_1
XMsw7_4 s7_2 t6 y7 vss sg13_lv_nmos w=3.34u l=0.13u as=0.9686p ad=0.9686p ps=7.26u pd=7.26u $ three in series at 3x Msw7_1
* unit 8, stage 2
XCx8 p2 x8 cap_cmim w=7.430u l=7.430u $ graded for even band steps
XCy8 n2 y8 cap_cmim w=7.430u l=7.430u $ pair of Cx8
XMlk8 x8 y8 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw8_1 x8 band3 y8 vss sg13_lv_nmos w=1.1u l=0.13u as=0.319p ad=0.319p ps=2.78u pd=2.78u $ follows the cap, 0.02 um per um2
* unit 9, stage 3
XCx9 outp x9 cap_cmim w=7.960u l=7.960u $ graded for even band steps
XCy9 outn y9 cap_cmim w=7.960u l=7.960u $ pair of Cx9
XMlk9 x9 y9 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw9_1 x9 t10 y9 vss sg13_lv_nmos w=1.27u l=0.13u as=0.3683p ad=0.3683p ps=3.12u pd=3.12u $ follows the cap, 0.02 um per um2
XMsw9_2 x9 band3 s9_1 vss sg13_lv_nmos w=3.8u l=0.13u as=1.102p ad=1.102p ps=8.18u pd=8.18u $ three in series at 3x Msw9_1
XMsw9_3 s9_1 band0 s9_2 vss sg13_lv_nmos w=3.8u l=0.13u as=1.102p ad=1.102p ps=8.18u pd=8.18u $ three in series at 3x Msw9_1
XMsw9_4 s9_2 band3 y9 vss sg13_lv_nmos w=3.8u l=0.13u as=1.102p ad=1.102p ps=8.18u pd=8.18u $ three in series at 3x Msw9_1
* unit 10, stage 1
XCx10 p1 x10 cap_cmim w=8.038u l=8.038u $ graded for even band steps
XCy10 n1 y10 cap_cmim w=8.038u l=8.038u $ pair of Cx10
XMlk10 x10 y10 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw10_1 x10 t10 y10 vss sg13_lv_nmos w=1.29u l=0.13u as=0.3741p ad=0.3741p ps=3.16u pd=3.16u $ follows the cap, 0.02 um per um2
* unit 11, stage 2
XCx11 p2 x11 cap_cmim w=8.448u l=8.448u $ graded for even band steps
XCy11 n2 y11 cap_cmim w=8.448u l=8.448u $ pair of Cx11
XMlk11 x11 y11 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw11_1 x11 t12 y11 vss sg13_lv_nmos w=1.43u l=0.13u as=0.4147p ad=0.4147p ps=3.44u pd=3.44u $ follows the cap, 0.02 um per um2
XMsw11_2 x11 t10 s11_1 vss sg13_lv_nmos w=2.14u l=0.13u as=0.6206p ad=0.6206p ps=4.86u pd=4.86u m=2 $ three in series at 3x Msw11_1, two fingers
XMsw11_3 s11_1 band0 s11_2 vss sg13_lv_nmos w=2.14u l=0.13u as=0.6206p ad=0.6206p ps=4.86u pd=4.86u m=2 $ three in series at 3x Msw11_1, two fingers
XMsw11_4 s11_2 t10 y11 vss sg13_lv_nmos w=2.14u l=0.13u as=0.6206p ad=0.6206p ps=4.86u pd=4.86u m=2 $ three in series at 3x Msw11_1, two fingers
* unit 12, stage 3
XCx12 outp x12 cap_cmim w=8.611u l=8.611u $ graded for even band steps
XCy12 outn y12 cap_cmim w=8.611u l=8.611u $ pair of Cx12
XMlk12 x12 y12 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw12_1 x12 t12 y12 vss sg13_lv_nmos w=1.48u l=0.13u as=0.4292p ad=0.4292p ps=3.54u pd=3.54u $ follows the cap, 0.02 um per um2
* unit 13, stage 1
XCx13 p1 x13 cap_cmim w=9.295u l=9.295u $ graded for even band steps
XCy13 n1 y13 cap_cmim w=9.295u l=9.295u $ pair of Cx13
XMlk13 x13 y13 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw13_1 x13 t14 y13 vss sg13_lv_nmos w=1.73u l=0.13u as=0.5017p ad=0.5017p ps=4.04u pd=4.04u $ follows the cap, 0.02 um per um2
XMsw13_2 x13 t12 s13_1 vss sg13_lv_nmos w=2.59u l=0.13u as=0.7511p ad=0.7511p ps=5.76u pd=5.76u m=2 $ three in series at 3x Msw13_1, two fingers
XMsw13_3 s13_1 band0 s13_2 vss sg13_lv_nmos w=2.59u l=0.13u as=0.7511p ad=0.7511p ps=5.76u pd=5.76u m=2 $ three in series at 3x Msw13_1, two fingers
XMsw13_4 s13_2 t12 y13 vss sg13_lv_nmos w=2.59u l=0.13u as=0.7511p ad=0.7511p ps=5.76u pd=5.76u m=2 $ three in series at 3x Msw13_1, two fingers
* unit 14, stage 2
XCx14 p2 x14 cap_cmim w=9.061u l=9.061u $ graded for even band steps
XCy14 n2 y14 cap_cmim w=9.061u l=9.061u $ pair of Cx14
XMlk14 x14 y14 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw14_1 x14 t14 y14 vss sg13_lv_nmos w=1.64u l=0.13u as=0.4756p ad=0.4756p ps=3.86u pd=3.86u $ follows the cap, 0.02 um per um2
* unit 15, stage 3
XCx15 outp x15 cap_cmim w=9.927u l=9.927u $ graded for even band steps
XCy15 outn y15 cap_cmim w=9.927u l=9.927u $ pair of Cx15
XMlk15 x15 y15 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ minimum, holds the plates near vss
XMsw15_1 x15 t14 s15_1 vss sg13_lv_nmos w=2.96u l=0.13u as=0.8584p ad=0.8584p ps=6.5u pd=6.5u m=2 $ three in series at 3x the cap rule, two fingers
XMsw15_2 s15_1 band0 s15_2 vss sg13_lv_nmos w=2.96u l=0.13u as=0.8584p ad=0.8584p ps=6.5u pd=6.5u m=2 $ three in series at 3x the cap rule, two fingers
XMsw15_3 s15_2 t14 y15 vss sg13_lv_nmos w=2.96u l=0.13u as=0.8584p ad=0.8584p ps=6.5u pd=6.5u m=2 $ three in series at 3x the cap rule, two fingers

* fixed load, sets band 0
XCf_p1 p1 vss cap_cmim w=5.916u l=5.916u $ band 0 load, equal on all six nodes
XCf_n1 n1 vss cap_cmim w=5.916u l=5.916u $ band 0 load, equal on all six nodes
XCf_p2 p2 vss cap_cmim w=5.916u l=5.916u $ band 0 load, equal on all six nodes
XCf_n2 n2 vss cap_cmim w=5.916u l=5.916u $ band 0 load, equal on all six nodes
XCf_outp outp vss cap_cmim w=5.916u l=5.916u $ band 0 load, equal on all six nodes
XCf_outn outn vss cap_cmim w=5.916u l=5.916u $ band 0 load, equal on all six nodes

* wire
Cw_p1 p1 vss 2f $ wire
Cw_n1 n1 vss 2f $ wire
Cw_top1 top1 vss 2f $ wire
Cw_bot1 bot1 vss 2f $ wire
Cw_p2 p2 vss 2f $ wire
Cw_n2 n2 vss 2f $ wire
Cw_top2 top2 vss 2f $ wire
Cw_bot2 bot2 vss 2f $ wire
Cw_outp outp vss 2f $ wire
Cw_outn outn vss 2f $ wire
Cw_top3 top3 vss 2f $ wire
Cw_bot3 bot3 vss 2f $ wire
Cw_enb enb vss 2f $ wire
Cw_sen sen vss 2f $ wire
Cw_sep sep vss 2f $ wire
Cw_b1b b1b vss 1f $ wire
Cw_b2b b2b vss 1f $ wire
Cw_t2 t2 vss 1f $ wire
Cw_t4 t4 vss 1f $ wire
Cw_t6 t6 vss 1f $ wire
Cw_t10 t10 vss 1f $ wire
Cw_t12 t12 vss 1f $ wire
Cw_t14 t14 vss 1f $ wire
Cw_x1 x1 vss 0.3f $ wire
Cw_y1 y1 vss 0.3f $ wire
Cw_x2 x2 vss 0.3f $ wire
Cw_y2 y2 vss 0.3f $ wire
Cw_x3 x3 vss 0.3f $ wire
Cw_y3 y3 vss 0.3f $ wire
Cw_s3_1 s3_1 vss 0.3f $ wire
Cw_s3_2 s3_2 vss 0.3f $ wire
Cw_x4 x4 vss 0.3f $ wire
Cw_y4 y4 vss 0.3f $ wire
Cw_x5 x5 vss 0.3f $ wire
Cw_y5 y5 vss 0.3f $ wire
Cw_s5_1 s5_1 vss 0.3f $ wire
Cw_s5_2 s5_2 vss 0.3f $ wire
Cw_x6 x6 vss 0.3f $ wire
Cw_y6 y6 vss 0.3f $ wire
Cw_x7 x7 vss 0.3f $ wire
Cw_y7 y7 vss 0.3f $ wire
Cw_s7_1 s7_1 vss 0.3f $ wire
Cw_s7_2 s7_2 vss 0.3f $ wire
Cw_x8 x8 vss 0.3f $ wire
Cw_y8 y8 vss 0.3f $ wire
Cw_x9 x9 vss 0.3f $ wire
Cw_y9 y9 vss 0.3f $ wire
Cw_s9_1 s9_1 vss 0.3f $ wire
Cw_s9_2 s9_2 vss 0.3f $ wire
Cw_x10 x10 vss 0.3f $ wire
Cw_y10 y10 vss 0.3f $ wire
Cw_x11 x11 vss 0.3f $ wire
Cw_y11 y11 vss 0.3f $ wire
Cw_s11_1 s11_1 vss 0.3f $ wire
Cw_s11_2 s11_2 vss 0.3f $ wire
Cw_x12 x12 vss 0.3f $ wire
Cw_y12 y12 vss 0.3f $ wire
Cw_x13 x13 vss 0.3f $ wire
Cw_y13 y13 vss 0.3f $ wire
Cw_s13_1 s13_1 vss 0.3f $ wire
Cw_s13_2 s13_2 vss 0.3f $ wire
Cw_x14 x14 vss 0.3f $ wire
Cw_y14 y14 vss 0.3f $ wire
Cw_x15 x15 vss 0.3f $ wire
Cw_y15 y15 vss 0.3f $ wire
Cw_s15_1 s15_1 vss 0.3f $ wire
Cw_s15_2 s15_2 vss 0.3f $ wire
.ends main_ring
