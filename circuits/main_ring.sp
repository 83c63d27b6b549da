* main ring, 3 pseudo-differential starved stages with band bank
.subckt main_ring vdd vss ictl_p ictl_n band3 band2 band1 band0 en outp outn

* enable inverter
XMpen enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMnen enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* stage 1
* With en low the p side is held high and the n side low, so the ring
* stops in one defined state and restarts cleanly from it.
XMps1 top1 ictl_p vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=24 $ 24x ictl_p diode
XMns1 bot1 ictl_n vss vss sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=24 $ 24x ictl_n diode
XMpa1 p1 outp top1 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
XMna1 p1 outp sen vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2 $ 2x, in series with enable
XMnse sen en bot1 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
XMppe p1 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ holds p1 high when off
XMpse sep enb top1 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=4
XMpb1 n1 outn sep vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=4 $ 2x, in series with enable
XMnb1 n1 outn bot1 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMnpe n1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds n1 low when off
XMpl1a p1 n1 top1 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ latch
XMnl1a p1 n1 bot1 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMpl1b n1 p1 top1 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMnl1b n1 p1 bot1 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* stage 2
XMps2 top2 ictl_p vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=24
XMns2 bot2 ictl_n vss vss sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=24
XMpa2 p2 p1 top2 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
XMna2 p2 p1 bot2 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMpb2 n2 n1 top2 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
XMnb2 n2 n1 bot2 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMpl2a p2 n2 top2 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMnl2a p2 n2 bot2 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMpl2b n2 p2 top2 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMnl2b n2 p2 bot2 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* stage 3
XMps3 top3 ictl_p vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=24
XMns3 bot3 ictl_n vss vss sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=24
XMpa3 outp p2 top3 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
XMna3 outp p2 bot3 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMpb3 outn n2 top3 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2
XMnb3 outn n2 bot3 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMpl3a outp outn top3 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMnl3a outp outn bot3 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMpl3b outn outp top3 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMnl3b outn outp bot3 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* band decoder, thermometer t1..t15
XMpb3i b3b band3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnb3i b3b band3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMpq4 q4b band2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnq4 q4b band2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMpq2a q2_x band2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMpq2b q2b band1 q2_x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMnq2a q2b band2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMnq2b q2b band1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMpq6a q6b band2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpq6b q6b band1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnq6a q6b band2 q6_x vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnq6b q6_x band1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpq1a q1_x band2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XMpq1b q1_y band1 q1_x vdd sg13_lv_pmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XMpq1c q1b band0 q1_y vdd sg13_lv_pmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XMnq1a q1b band2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMnq1b q1b band1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMnq1c q1b band0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMpq3a q3_x band1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMpq3b q3_x band0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMpq3c q3b band2 q3_x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMnq3a q3b band1 q3_y vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnq3b q3_y band0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnq3c q3b band2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMpq5a q5_x band1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMpq5b q5b band0 q5_x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMpq5c q5b band2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnq5a q5_y band1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnq5b q5_y band0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnq5c q5b band2 q5_y vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpq7a q7b band2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpq7b q7b band1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpq7c q7b band0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnq7a q7b band2 q7_x vss sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMnq7b q7_x band1 q7_y vss sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMnq7c q7_y band0 vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMpt1a t1 b3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpt1b t1 q1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnt1a t1 b3b t1_x vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnt1b t1_x q1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpt9a t9_x b3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMpt9b t9 q1b t9_x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMnt9a t9 b3b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMnt9b t9 q1b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMpt2a t2 b3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpt2b t2 q2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnt2a t2 b3b t2_x vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnt2b t2_x q2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpt10a t10_x b3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMpt10b t10 q2b t10_x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMnt10a t10 b3b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMnt10b t10 q2b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMpt3a t3 b3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpt3b t3 q3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnt3a t3 b3b t3_x vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnt3b t3_x q3b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpt11a t11_x b3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMpt11b t11 q3b t11_x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMnt11a t11 b3b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMnt11b t11 q3b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMpt4a t4 b3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpt4b t4 q4b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnt4a t4 b3b t4_x vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnt4b t4_x q4b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpt12a t12_x b3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMpt12b t12 q4b t12_x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMnt12a t12 b3b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMnt12b t12 q4b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMpt5a t5 b3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpt5b t5 q5b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnt5a t5 b3b t5_x vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnt5b t5_x q5b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpt13a t13_x b3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMpt13b t13 q5b t13_x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMnt13a t13 b3b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMnt13b t13 q5b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMpt6a t6 b3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpt6b t6 q6b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnt6a t6 b3b t6_x vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnt6b t6_x q6b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpt14a t14_x b3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMpt14b t14 q6b t14_x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMnt14a t14 b3b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMnt14b t14 q6b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMpt7a t7 b3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpt7b t7 q7b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnt7a t7 b3b t7_x vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMnt7b t7_x q7b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMpt15a t15_x b3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMpt15b t15 q7b t15_x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMnt15a t15 b3b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMnt15b t15 q7b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* band bank, band 0 fastest
* Units grow by 7.7 % each, so every band step is the same ratio.
XCp1_1 p1 p1_c1 cap_cmim w=3.054u l=3.054u
XMswp1_1 p1_c1 t1 vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
XCp1_2 p1 p1_c2 cap_cmim w=3.169u l=3.169u
XMswp1_2 p1_c2 t2 vss vss sg13_lv_nmos w=1.51u l=0.13u as=0.4379p ad=0.4379p ps=3.6u pd=3.6u
XCp1_3 p1 p1_c3 cap_cmim w=3.289u l=3.289u
XMswp1_3 p1_c3 t3 vss vss sg13_lv_nmos w=1.62u l=0.13u as=0.4698p ad=0.4698p ps=3.82u pd=3.82u
XCp1_4 p1 p1_c4 cap_cmim w=3.413u l=3.413u
XMswp1_4 p1_c4 t4 vss vss sg13_lv_nmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u
XCp1_5 p1 p1_c5 cap_cmim w=3.542u l=3.542u
XMswp1_5 p1_c5 t5 vss vss sg13_lv_nmos w=1.88u l=0.13u as=0.5452p ad=0.5452p ps=4.34u pd=4.34u
XCp1_6 p1 p1_c6 cap_cmim w=3.676u l=3.676u
XMswp1_6 p1_c6 t6 vss vss sg13_lv_nmos w=2.03u l=0.13u as=0.5887p ad=0.5887p ps=4.64u pd=4.64u
XCp1_7 p1 p1_c7 cap_cmim w=3.815u l=3.815u
XMswp1_7 p1_c7 t7 vss vss sg13_lv_nmos w=2.18u l=0.13u as=0.6322p ad=0.6322p ps=4.94u pd=4.94u
XCp1_8 p1 p1_c8 cap_cmim w=3.959u l=3.959u
XMswp1_8 p1_c8 band3 vss vss sg13_lv_nmos w=2.35u l=0.13u as=0.6815p ad=0.6815p ps=5.28u pd=5.28u
XCp1_9 p1 p1_c9 cap_cmim w=4.108u l=4.108u
XMswp1_9 p1_c9 t9 vss vss sg13_lv_nmos w=2.53u l=0.13u as=0.7337p ad=0.7337p ps=5.64u pd=5.64u
XCp1_10 p1 p1_c10 cap_cmim w=4.264u l=4.264u
XMswp1_10 p1_c10 t10 vss vss sg13_lv_nmos w=2.73u l=0.13u as=0.7917p ad=0.7917p ps=6.04u pd=6.04u
XCp1_11 p1 p1_c11 cap_cmim w=4.425u l=4.425u
XMswp1_11 p1_c11 t11 vss vss sg13_lv_nmos w=2.94u l=0.13u as=0.8526p ad=0.8526p ps=6.46u pd=6.46u
XCp1_12 p1 p1_c12 cap_cmim w=4.592u l=4.592u
XMswp1_12 p1_c12 t12 vss vss sg13_lv_nmos w=3.16u l=0.13u as=0.9164p ad=0.9164p ps=6.9u pd=6.9u
XCp1_13 p1 p1_c13 cap_cmim w=4.766u l=4.766u
XMswp1_13 p1_c13 t13 vss vss sg13_lv_nmos w=3.41u l=0.13u as=0.9889p ad=0.9889p ps=7.4u pd=7.4u
XCp1_14 p1 p1_c14 cap_cmim w=4.946u l=4.946u
XMswp1_14 p1_c14 t14 vss vss sg13_lv_nmos w=3.67u l=0.13u as=1.064p ad=1.064p ps=7.92u pd=7.92u
XCp1_15 p1 p1_c15 cap_cmim w=5.132u l=5.132u
XMswp1_15 p1_c15 t15 vss vss sg13_lv_nmos w=3.95u l=0.13u as=1.145p ad=1.145p ps=8.48u pd=8.48u
XCn1_1 n1 n1_c1 cap_cmim w=3.054u l=3.054u
XMswn1_1 n1_c1 t1 vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
XCn1_2 n1 n1_c2 cap_cmim w=3.169u l=3.169u
XMswn1_2 n1_c2 t2 vss vss sg13_lv_nmos w=1.51u l=0.13u as=0.4379p ad=0.4379p ps=3.6u pd=3.6u
XCn1_3 n1 n1_c3 cap_cmim w=3.289u l=3.289u
XMswn1_3 n1_c3 t3 vss vss sg13_lv_nmos w=1.62u l=0.13u as=0.4698p ad=0.4698p ps=3.82u pd=3.82u
XCn1_4 n1 n1_c4 cap_cmim w=3.413u l=3.413u
XMswn1_4 n1_c4 t4 vss vss sg13_lv_nmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u
XCn1_5 n1 n1_c5 cap_cmim w=3.542u l=3.542u
XMswn1_5 n1_c5 t5 vss vss sg13_lv_nmos w=1.88u l=0.13u as=0.5452p ad=0.5452p ps=4.34u pd=4.34u
XCn1_6 n1 n1_c6 cap_cmim w=3.676u l=3.676u
XMswn1_6 n1_c6 t6 vss vss sg13_lv_nmos w=2.03u l=0.13u as=0.5887p ad=0.5887p ps=4.64u pd=4.64u
XCn1_7 n1 n1_c7 cap_cmim w=3.815u l=3.815u
XMswn1_7 n1_c7 t7 vss vss sg13_lv_nmos w=2.18u l=0.13u as=0.6322p ad=0.6322p ps=4.94u pd=4.94u
XCn1_8 n1 n1_c8 cap_cmim w=3.959u l=3.959u
XMswn1_8 n1_c8 band3 vss vss sg13_lv_nmos w=2.35u l=0.13u as=0.6815p ad=0.6815p ps=5.28u pd=5.28u
XCn1_9 n1 n1_c9 cap_cmim w=4.108u l=4.108u
XMswn1_9 n1_c9 t9 vss vss sg13_lv_nmos w=2.53u l=0.13u as=0.7337p ad=0.7337p ps=5.64u pd=5.64u
XCn1_10 n1 n1_c10 cap_cmim w=4.264u l=4.264u
XMswn1_10 n1_c10 t10 vss vss sg13_lv_nmos w=2.73u l=0.13u as=0.7917p ad=0.7917p ps=6.04u pd=6.04u
XCn1_11 n1 n1_c11 cap_cmim w=4.425u l=4.425u
XMswn1_11 n1_c11 t11 vss vss sg13_lv_nmos w=2.94u l=0.13u as=0.8526p ad=0.8526p ps=6.46u pd=6.46u
XCn1_12 n1 n1_c12 cap_cmim w=4.592u l=4.592u
XMswn1_12 n1_c12 t12 vss vss sg13_lv_nmos w=3.16u l=0.13u as=0.9164p ad=0.9164p ps=6.9u pd=6.9u
XCn1_13 n1 n1_c13 cap_cmim w=4.766u l=4.766u
XMswn1_13 n1_c13 t13 vss vss sg13_lv_nmos w=3.41u l=0.13u as=0.9889p ad=0.9889p ps=7.4u pd=7.4u
XCn1_14 n1 n1_c14 cap_cmim w=4.946u l=4.946u
XMswn1_14 n1_c14 t14 vss vss sg13_lv_nmos w=3.67u l=0.13u as=1.064p ad=1.064p ps=7.92u pd=7.92u
XCn1_15 n1 n1_c15 cap_cmim w=5.132u l=5.132u
XMswn1_15 n1_c15 t15 vss vss sg13_lv_nmos w=3.95u l=0.13u as=1.145p ad=1.145p ps=8.48u pd=8.48u
XCp2_1 p2 p2_c1 cap_cmim w=3.054u l=3.054u
XMswp2_1 p2_c1 t1 vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
XCp2_2 p2 p2_c2 cap_cmim w=3.169u l=3.169u
XMswp2_2 p2_c2 t2 vss vss sg13_lv_nmos w=1.51u l=0.13u as=0.4379p ad=0.4379p ps=3.6u pd=3.6u
XCp2_3 p2 p2_c3 cap_cmim w=3.289u l=3.289u
XMswp2_3 p2_c3 t3 vss vss sg13_lv_nmos w=1.62u l=0.13u as=0.4698p ad=0.4698p ps=3.82u pd=3.82u
XCp2_4 p2 p2_c4 cap_cmim w=3.413u l=3.413u
XMswp2_4 p2_c4 t4 vss vss sg13_lv_nmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u
XCp2_5 p2 p2_c5 cap_cmim w=3.542u l=3.542u
XMswp2_5 p2_c5 t5 vss vss sg13_lv_nmos w=1.88u l=0.13u as=0.5452p ad=0.5452p ps=4.34u pd=4.34u
XCp2_6 p2 p2_c6 cap_cmim w=3.676u l=3.676u
XMswp2_6 p2_c6 t6 vss vss sg13_lv_nmos w=2.03u l=0.13u as=0.5887p ad=0.5887p ps=4.64u pd=4.64u
XCp2_7 p2 p2_c7 cap_cmim w=3.815u l=3.815u
XMswp2_7 p2_c7 t7 vss vss sg13_lv_nmos w=2.18u l=0.13u as=0.6322p ad=0.6322p ps=4.94u pd=4.94u
XCp2_8 p2 p2_c8 cap_cmim w=3.959u l=3.959u
XMswp2_8 p2_c8 band3 vss vss sg13_lv_nmos w=2.35u l=0.13u as=0.6815p ad=0.6815p ps=5.28u pd=5.28u
XCp2_9 p2 p2_c9 cap_cmim w=4.108u l=4.108u
XMswp2_9 p2_c9 t9 vss vss sg13_lv_nmos w=2.53u l=0.13u as=0.7337p ad=0.7337p ps=5.64u pd=5.64u
XCp2_10 p2 p2_c10 cap_cmim w=4.264u l=4.264u
XMswp2_10 p2_c10 t10 vss vss sg13_lv_nmos w=2.73u l=0.13u as=0.7917p ad=0.7917p ps=6.04u pd=6.04u
XCp2_11 p2 p2_c11 cap_cmim w=4.425u l=4.425u
XMswp2_11 p2_c11 t11 vss vss sg13_lv_nmos w=2.94u l=0.13u as=0.8526p ad=0.8526p ps=6.46u pd=6.46u
XCp2_12 p2 p2_c12 cap_cmim w=4.592u l=4.592u
XMswp2_12 p2_c12 t12 vss vss sg13_lv_nmos w=3.16u l=0.13u as=0.9164p ad=0.9164p ps=6.9u pd=6.9u
XCp2_13 p2 p2_c13 cap_cmim w=4.766u l=4.766u
XMswp2_13 p2_c13 t13 vss vss sg13_lv_nmos w=3.41u l=0.13u as=0.9889p ad=0.9889p ps=7.4u pd=7.4u
XCp2_14 p2 p2_c14 cap_cmim w=4.946u l=4.946u
XMswp2_14 p2_c14 t14 vss vss sg13_lv_nmos w=3.67u l=0.13u as=1.064p ad=1.064p ps=7.92u pd=7.92u
XCp2_15 p2 p2_c15 cap_cmim w=5.132u l=5.132u
XMswp2_15 p2_c15 t15 vss vss sg13_lv_nmos w=3.95u l=0.13u as=1.145p ad=1.145p ps=8.48u pd=8.48u
XCn2_1 n2 n2_c1 cap_cmim w=3.054u l=3.054u
XMswn2_1 n2_c1 t1 vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
XCn2_2 n2 n2_c2 cap_cmim w=3.169u l=3.169u
XMswn2_2 n2_c2 t2 vss vss sg13_lv_nmos w=1.51u l=0.13u as=0.4379p ad=0.4379p ps=3.6u pd=3.6u
XCn2_3 n2 n2_c3 cap_cmim w=3.289u l=3.289u
XMswn2_3 n2_c3 t3 vss vss sg13_lv_nmos w=1.62u l=0.13u as=0.4698p ad=0.4698p ps=3.82u pd=3.82u
XCn2_4 n2 n2_c4 cap_cmim w=3.413u l=3.413u
XMswn2_4 n2_c4 t4 vss vss sg13_lv_nmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u
XCn2_5 n2 n2_c5 cap_cmim w=3.542u l=3.542u
XMswn2_5 n2_c5 t5 vss vss sg13_lv_nmos w=1.88u l=0.13u as=0.5452p ad=0.5452p ps=4.34u pd=4.34u
XCn2_6 n2 n2_c6 cap_cmim w=3.676u l=3.676u
XMswn2_6 n2_c6 t6 vss vss sg13_lv_nmos w=2.03u l=0.13u as=0.5887p ad=0.5887p ps=4.64u pd=4.64u
XCn2_7 n2 n2_c7 cap_cmim w=3.815u l=3.815u
XMswn2_7 n2_c7 t7 vss vss sg13_lv_nmos w=2.18u l=0.13u as=0.6322p ad=0.6322p ps=4.94u pd=4.94u
XCn2_8 n2 n2_c8 cap_cmim w=3.959u l=3.959u
XMswn2_8 n2_c8 band3 vss vss sg13_lv_nmos w=2.35u l=0.13u as=0.6815p ad=0.6815p ps=5.28u pd=5.28u
XCn2_9 n2 n2_c9 cap_cmim w=4.108u l=4.108u
XMswn2_9 n2_c9 t9 vss vss sg13_lv_nmos w=2.53u l=0.13u as=0.7337p ad=0.7337p ps=5.64u pd=5.64u
XCn2_10 n2 n2_c10 cap_cmim w=4.264u l=4.264u
XMswn2_10 n2_c10 t10 vss vss sg13_lv_nmos w=2.73u l=0.13u as=0.7917p ad=0.7917p ps=6.04u pd=6.04u
XCn2_11 n2 n2_c11 cap_cmim w=4.425u l=4.425u
XMswn2_11 n2_c11 t11 vss vss sg13_lv_nmos w=2.94u l=0.13u as=0.8526p ad=0.8526p ps=6.46u pd=6.46u
XCn2_12 n2 n2_c12 cap_cmim w=4.592u l=4.592u
XMswn2_12 n2_c12 t12 vss vss sg13_lv_nmos w=3.16u l=0.13u as=0.9164p ad=0.9164p ps=6.9u pd=6.9u
XCn2_13 n2 n2_c13 cap_cmim w=4.766u l=4.766u
XMswn2_13 n2_c13 t13 vss vss sg13_lv_nmos w=3.41u l=0.13u as=0.9889p ad=0.9889p ps=7.4u pd=7.4u
XCn2_14 n2 n2_c14 cap_cmim w=4.946u l=4.946u
XMswn2_14 n2_c14 t14 vss vss sg13_lv_nmos w=3.67u l=0.13u as=1.064p ad=1.064p ps=7.92u pd=7.92u
XCn2_15 n2 n2_c15 cap_cmim w=5.132u l=5.132u
XMswn2_15 n2_c15 t15 vss vss sg13_lv_nmos w=3.95u l=0.13u as=1.145p ad=1.145p ps=8.48u pd=8.48u
XCoutp_1 outp outp_c1 cap_cmim w=3.054u l=3.054u
XMswoutp_1 outp_c1 t1 vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
XCoutp_2 outp outp_c2 cap_cmim w=3.169u l=3.169u
XMswoutp_2 outp_c2 t2 vss vss sg13_lv_nmos w=1.51u l=0.13u as=0.4379p ad=0.4379p ps=3.6u pd=3.6u
XCoutp_3 outp outp_c3 cap_cmim w=3.289u l=3.289u
XMswoutp_3 outp_c3 t3 vss vss sg13_lv_nmos w=1.62u l=0.13u as=0.4698p ad=0.4698p ps=3.82u pd=3.82u
XCoutp_4 outp outp_c4 cap_cmim w=3.413u l=3.413u
XMswoutp_4 outp_c4 t4 vss vss sg13_lv_nmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u
XCoutp_5 outp outp_c5 cap_cmim w=3.542u l=3.542u
XMswoutp_5 outp_c5 t5 vss vss sg13_lv_nmos w=1.88u l=0.13u as=0.5452p ad=0.5452p ps=4.34u pd=4.34u
XCoutp_6 outp outp_c6 cap_cmim w=3.676u l=3.676u
XMswoutp_6 outp_c6 t6 vss vss sg13_lv_nmos w=2.03u l=0.13u as=0.5887p ad=0.5887p ps=4.64u pd=4.64u
XCoutp_7 outp outp_c7 cap_cmim w=3.815u l=3.815u
XMswoutp_7 outp_c7 t7 vss vss sg13_lv_nmos w=2.18u l=0.13u as=0.6322p ad=0.6322p ps=4.94u pd=4.94u
XCoutp_8 outp outp_c8 cap_cmim w=3.959u l=3.959u
XMswoutp_8 outp_c8 band3 vss vss sg13_lv_nmos w=2.35u l=0.13u as=0.6815p ad=0.6815p ps=5.28u pd=5.28u
XCoutp_9 outp outp_c9 cap_cmim w=4.108u l=4.108u
XMswoutp_9 outp_c9 t9 vss vss sg13_lv_nmos w=2.53u l=0.13u as=0.7337p ad=0.7337p ps=5.64u pd=5.64u
XCoutp_10 outp outp_c10 cap_cmim w=4.264u l=4.264u
XMswoutp_10 outp_c10 t10 vss vss sg13_lv_nmos w=2.73u l=0.13u as=0.7917p ad=0.7917p ps=6.04u pd=6.04u
XCoutp_11 outp outp_c11 cap_cmim w=4.425u l=4.425u
XMswoutp_11 outp_c11 t11 vss vss sg13_lv_nmos w=2.94u l=0.13u as=0.8526p ad=0.8526p ps=6.46u pd=6.46u
XCoutp_12 outp outp_c12 cap_cmim w=4.592u l=4.592u
XMswoutp_12 outp_c12 t12 vss vss sg13_lv_nmos w=3.16u l=0.13u as=0.9164p ad=0.9164p ps=6.9u pd=6.9u
XCoutp_13 outp outp_c13 cap_cmim w=4.766u l=4.766u
XMswoutp_13 outp_c13 t13 vss vss sg13_lv_nmos w=3.41u l=0.13u as=0.9889p ad=0.9889p ps=7.4u pd=7.4u
XCoutp_14 outp outp_c14 cap_cmim w=4.946u l=4.946u
XMswoutp_14 outp_c14 t14 vss vss sg13_lv_nmos w=3.67u l=0.13u as=1.064p ad=1.064p ps=7.92u pd=7.92u
XCoutp_15 outp outp_c15 cap_cmim w=5.132u l=5.132u
XMswoutp_15 outp_c15 t15 vss vss sg13_lv_nmos w=3.95u l=0.13u as=1.145p ad=1.145p ps=8.48u pd=8.48u
XCoutn_1 outn outn_c1 cap_cmim w=3.054u l=3.054u
XMswoutn_1 outn_c1 t1 vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
XCoutn_2 outn outn_c2 cap_cmim w=3.169u l=3.169u
XMswoutn_2 outn_c2 t2 vss vss sg13_lv_nmos w=1.51u l=0.13u as=0.4379p ad=0.4379p ps=3.6u pd=3.6u
XCoutn_3 outn outn_c3 cap_cmim w=3.289u l=3.289u
XMswoutn_3 outn_c3 t3 vss vss sg13_lv_nmos w=1.62u l=0.13u as=0.4698p ad=0.4698p ps=3.82u pd=3.82u
XCoutn_4 outn outn_c4 cap_cmim w=3.413u l=3.413u
XMswoutn_4 outn_c4 t4 vss vss sg13_lv_nmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u
XCoutn_5 outn outn_c5 cap_cmim w=3.542u l=3.542u
XMswoutn_5 outn_c5 t5 vss vss sg13_lv_nmos w=1.88u l=0.13u as=0.5452p ad=0.5452p ps=4.34u pd=4.34u
XCoutn_6 outn outn_c6 cap_cmim w=3.676u l=3.676u
XMswoutn_6 outn_c6 t6 vss vss sg13_lv_nmos w=2.03u l=0.13u as=0.5887p ad=0.5887p ps=4.64u pd=4.64u
XCoutn_7 outn outn_c7 cap_cmim w=3.815u l=3.815u
XMswoutn_7 outn_c7 t7 vss vss sg13_lv_nmos w=2.18u l=0.13u as=0.6322p ad=0.6322p ps=4.94u pd=4.94u
XCoutn_8 outn outn_c8 cap_cmim w=3.959u l=3.959u
XMswoutn_8 outn_c8 band3 vss vss sg13_lv_nmos w=2.35u l=0.13u as=0.6815p ad=0.6815p ps=5.28u pd=5.28u
XCoutn_9 outn outn_c9 cap_cmim w=4.108u l=4.108u
XMswoutn_9 outn_c9 t9 vss vss sg13_lv_nmos w=2.53u l=0.13u as=0.7337p ad=0.7337p ps=5.64u pd=5.64u
XCoutn_10 outn outn_c10 cap_cmim w=4.264u l=4.264u
XMswoutn_10 outn_c10 t10 vss vss sg13_lv_nmos w=2.73u l=0.13u as=0.7917p ad=0.7917p ps=6.04u pd=6.04u
XCoutn_11 outn outn_c11 cap_cmim w=4.425u l=4.425u
XMswoutn_11 outn_c11 t11 vss vss sg13_lv_nmos w=2.94u l=0.13u as=0.8526p ad=0.8526p ps=6.46u pd=6.46u
XCoutn_12 outn outn_c12 cap_cmim w=4.592u l=4.592u
XMswoutn_12 outn_c12 t12 vss vss sg13_lv_nmos w=3.16u l=0.13u as=0.9164p ad=0.9164p ps=6.9u pd=6.9u
XCoutn_13 outn outn_c13 cap_cmim w=4.766u l=4.766u
XMswoutn_13 outn_c13 t13 vss vss sg13_lv_nmos w=3.41u l=0.13u as=0.9889p ad=0.9889p ps=7.4u pd=7.4u
XCoutn_14 outn outn_c14 cap_cmim w=4.946u l=4.946u
XMswoutn_14 outn_c14 t14 vss vss sg13_lv_nmos w=3.67u l=0.13u as=1.064p ad=1.064p ps=7.92u pd=7.92u
XCoutn_15 outn outn_c15 cap_cmim w=5.132u l=5.132u
XMswoutn_15 outn_c15 t15 vss vss sg13_lv_nmos w=3.95u l=0.13u as=1.145p ad=1.145p ps=8.48u pd=8.48u

* fixed load, sets band 0
XCf_p1 p1 vss cap_cmim w=6.875u l=6.875u
XCf_n1 n1 vss cap_cmim w=6.875u l=6.875u
XCf_p2 p2 vss cap_cmim w=6.875u l=6.875u
XCf_n2 n2 vss cap_cmim w=6.875u l=6.875u
XCf_outp outp vss cap_cmim w=6.875u l=6.875u
XCf_outn outn vss cap_cmim w=6.875u l=6.875u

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
Cw_p1_c1 p1_c1 vss 0.3f $ wire
Cw_p1_c2 p1_c2 vss 0.3f $ wire
Cw_p1_c3 p1_c3 vss 0.3f $ wire
Cw_p1_c4 p1_c4 vss 0.3f $ wire
Cw_p1_c5 p1_c5 vss 0.3f $ wire
Cw_p1_c6 p1_c6 vss 0.3f $ wire
Cw_p1_c7 p1_c7 vss 0.3f $ wire
Cw_p1_c8 p1_c8 vss 0.3f $ wire
Cw_p1_c9 p1_c9 vss 0.3f $ wire
Cw_p1_c10 p1_c10 vss 0.3f $ wire
Cw_p1_c11 p1_c11 vss 0.3f $ wire
Cw_p1_c12 p1_c12 vss 0.3f $ wire
Cw_p1_c13 p1_c13 vss 0.3f $ wire
Cw_p1_c14 p1_c14 vss 0.3f $ wire
Cw_p1_c15 p1_c15 vss 0.3f $ wire
Cw_n1_c1 n1_c1 vss 0.3f $ wire
Cw_n1_c2 n1_c2 vss 0.3f $ wire
Cw_n1_c3 n1_c3 vss 0.3f $ wire
Cw_n1_c4 n1_c4 vss 0.3f $ wire
Cw_n1_c5 n1_c5 vss 0.3f $ wire
Cw_n1_c6 n1_c6 vss 0.3f $ wire
Cw_n1_c7 n1_c7 vss 0.3f $ wire
Cw_n1_c8 n1_c8 vss 0.3f $ wire
Cw_n1_c9 n1_c9 vss 0.3f $ wire
Cw_n1_c10 n1_c10 vss 0.3f $ wire
Cw_n1_c11 n1_c11 vss 0.3f $ wire
Cw_n1_c12 n1_c12 vss 0.3f $ wire
Cw_n1_c13 n1_c13 vss 0.3f $ wire
Cw_n1_c14 n1_c14 vss 0.3f $ wire
Cw_n1_c15 n1_c15 vss 0.3f $ wire
Cw_p2_c1 p2_c1 vss 0.3f $ wire
Cw_p2_c2 p2_c2 vss 0.3f $ wire
Cw_p2_c3 p2_c3 vss 0.3f $ wire
Cw_p2_c4 p2_c4 vss 0.3f $ wire
Cw_p2_c5 p2_c5 vss 0.3f $ wire
Cw_p2_c6 p2_c6 vss 0.3f $ wire
Cw_p2_c7 p2_c7 vss 0.3f $ wire
Cw_p2_c8 p2_c8 vss 0.3f $ wire
Cw_p2_c9 p2_c9 vss 0.3f $ wire
Cw_p2_c10 p2_c10 vss 0.3f $ wire
Cw_p2_c11 p2_c11 vss 0.3f $ wire
Cw_p2_c12 p2_c12 vss 0.3f $ wire
Cw_p2_c13 p2_c13 vss 0.3f $ wire
Cw_p2_c14 p2_c14 vss 0.3f $ wire
Cw_p2_c15 p2_c15 vss 0.3f $ wire
Cw_n2_c1 n2_c1 vss 0.3f $ wire
Cw_n2_c2 n2_c2 vss 0.3f $ wire
Cw_n2_c3 n2_c3 vss 0.3f $ wire
Cw_n2_c4 n2_c4 vss 0.3f $ wire
Cw_n2_c5 n2_c5 vss 0.3f $ wire
Cw_n2_c6 n2_c6 vss 0.3f $ wire
Cw_n2_c7 n2_c7 vss 0.3f $ wire
Cw_n2_c8 n2_c8 vss 0.3f $ wire
Cw_n2_c9 n2_c9 vss 0.3f $ wire
Cw_n2_c10 n2_c10 vss 0.3f $ wire
Cw_n2_c11 n2_c11 vss 0.3f $ wire
Cw_n2_c12 n2_c12 vss 0.3f $ wire
Cw_n2_c13 n2_c13 vss 0.3f $ wire
Cw_n2_c14 n2_c14 vss 0.3f $ wire
Cw_n2_c15 n2_c15 vss 0.3f $ wire
Cw_outp_c1 outp_c1 vss 0.3f $ wire
Cw_outp_c2 outp_c2 vss 0.3f $ wire
Cw_outp_c3 outp_c3 vss 0.3f $ wire
Cw_outp_c4 outp_c4 vss 0.3f $ wire
Cw_outp_c5 outp_c5 vss 0.3f $ wire
Cw_outp_c6 outp_c6 vss 0.3f $ wire
Cw_outp_c7 outp_c7 vss 0.3f $ wire
Cw_outp_c8 outp_c8 vss 0.3f $ wire
Cw_outp_c9 outp_c9 vss 0.3f $ wire
Cw_outp_c10 outp_c10 vss 0.3f $ wire
Cw_outp_c11 outp_c11 vss 0.3f $ wire
Cw_outp_c12 outp_c12 vss 0.3f $ wire
Cw_outp_c13 outp_c13 vss 0.3f $ wire
Cw_outp_c14 outp_c14 vss 0.3f $ wire
Cw_outp_c15 outp_c15 vss 0.3f $ wire
Cw_outn_c1 outn_c1 vss 0.3f $ wire
Cw_outn_c2 outn_c2 vss 0.3f $ wire
Cw_outn_c3 outn_c3 vss 0.3f $ wire
Cw_outn_c4 outn_c4 vss 0.3f $ wire
Cw_outn_c5 outn_c5 vss 0.3f $ wire
Cw_outn_c6 outn_c6 vss 0.3f $ wire
Cw_outn_c7 outn_c7 vss 0.3f $ wire
Cw_outn_c8 outn_c8 vss 0.3f $ wire
Cw_outn_c9 outn_c9 vss 0.3f $ wire
Cw_outn_c10 outn_c10 vss 0.3f $ wire
Cw_outn_c11 outn_c11 vss 0.3f $ wire
Cw_outn_c12 outn_c12 vss 0.3f $ wire
Cw_outn_c13 outn_c13 vss 0.3f $ wire
Cw_outn_c14 outn_c14 vss 0.3f $ wire
Cw_outn_c15 outn_c15 vss 0.3f $ wire
Cw_b3b b3b vss 1f $ wire
Cw_q1b q1b vss 1f $ wire
Cw_q2b q2b vss 1f $ wire
Cw_q3b q3b vss 1f $ wire
Cw_q4b q4b vss 1f $ wire
Cw_q5b q5b vss 1f $ wire
Cw_q6b q6b vss 1f $ wire
Cw_q7b q7b vss 1f $ wire
Cw_t1 t1 vss 1f $ wire
Cw_t2 t2 vss 1f $ wire
Cw_t3 t3 vss 1f $ wire
Cw_t4 t4 vss 1f $ wire
Cw_t5 t5 vss 1f $ wire
Cw_t6 t6 vss 1f $ wire
Cw_t7 t7 vss 1f $ wire
Cw_t9 t9 vss 1f $ wire
Cw_t10 t10 vss 1f $ wire
Cw_t11 t11 vss 1f $ wire
Cw_t12 t12 vss 1f $ wire
Cw_t13 t13 vss 1f $ wire
Cw_t14 t14 vss 1f $ wire
Cw_t15 t15 vss 1f $ wire
Cw_q2_x q2_x vss 1f $ wire
Cw_q6_x q6_x vss 1f $ wire
Cw_q1_x q1_x vss 1f $ wire
Cw_q1_y q1_y vss 1f $ wire
Cw_q3_x q3_x vss 1f $ wire
Cw_q3_y q3_y vss 1f $ wire
Cw_q5_x q5_x vss 1f $ wire
Cw_q5_y q5_y vss 1f $ wire
Cw_q7_x q7_x vss 1f $ wire
Cw_q7_y q7_y vss 1f $ wire
Cw_t1_x t1_x vss 1f $ wire
Cw_t2_x t2_x vss 1f $ wire
Cw_t3_x t3_x vss 1f $ wire
Cw_t4_x t4_x vss 1f $ wire
Cw_t5_x t5_x vss 1f $ wire
Cw_t6_x t6_x vss 1f $ wire
Cw_t7_x t7_x vss 1f $ wire
Cw_t9_x t9_x vss 1f $ wire
Cw_t10_x t10_x vss 1f $ wire
Cw_t11_x t11_x vss 1f $ wire
Cw_t12_x t12_x vss 1f $ wire
Cw_t13_x t13_x vss 1f $ wire
Cw_t14_x t14_x vss 1f $ wire
Cw_t15_x t15_x vss 1f $ wire
Cw_sen sen vss 1f $ wire
Cw_sep sep vss 1f $ wire
Cw_enb enb vss 1f $ wire
.ends main_ring
