pulse_gen testbench, short train: width gain and offset of every code in one run, and the latest end
.include corner.spice
.include cells.spice

.param tref=19n edge=50p t0=40n settle=11n
* Four inputs a code, from the reset width up to an output of about 5 ns at tt,
* so at least three stay inside the fit at every corner. One long input at the
* end gives the window. Each code starts with a reset-width input that is not
* measured, because the first output after power-up or after a code step came
* out 0.1 to 1.5 ns long.
.param w0_0=0.2n w0_1=0.467n w0_2=0.733n w0_3=1n
.param w1_0=0.2n w1_1=0.467n w1_2=0.733n w1_3=1n
.param w2_0=0.2n w2_1=0.447n w2_2=0.693n w2_3=0.94n
.param w3_0=0.2n w3_1=0.41n w3_2=0.62n w3_3=0.83n
.param w4_0=0.2n w4_1=0.377n w4_2=0.553n w4_3=0.73n
.param w5_0=0.2n w5_1=0.347n w5_2=0.493n w5_3=0.64n
.param w6_0=0.2n w6_1=0.322n w6_2=0.443n w6_3=0.565n
.param w7_0=0.2n w7_1=0.3n w7_2=0.4n w7_3=0.5n
.param wwarm=1n wlong=3n
.param tstop={t0+41*tref}

* supplies
Vdd vdd 0 {vdd}
Vring vdd_ring 0 {vdd}
Vline vdd_line 0 {vdd}
Vbias vdd_bias 0 {vdd}

* bias block
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd_bias 0 en ib_ring ib_line ib_v2i ib_pgen ib_buf ib_pfd bias
Vspare spare 0 0.6
Rsp1 ib_v2i spare 1k
Rsp2 ib_buf spare 1k

* input trains through the PFD output impedance, both channels alike
Vup ups 0 PWL(0 0
+ {t0+0*tref} 0 {t0+0*tref+edge} {vdd} {t0+0*tref+wwarm} {vdd} {t0+0*tref+wwarm+edge} 0
+ {t0+1*tref} 0 {t0+1*tref+edge} {vdd} {t0+1*tref+w0_0} {vdd} {t0+1*tref+w0_0+edge} 0
+ {t0+2*tref} 0 {t0+2*tref+edge} {vdd} {t0+2*tref+w0_1} {vdd} {t0+2*tref+w0_1+edge} 0
+ {t0+3*tref} 0 {t0+3*tref+edge} {vdd} {t0+3*tref+w0_2} {vdd} {t0+3*tref+w0_2+edge} 0
+ {t0+4*tref} 0 {t0+4*tref+edge} {vdd} {t0+4*tref+w0_3} {vdd} {t0+4*tref+w0_3+edge} 0
+ {t0+5*tref} 0 {t0+5*tref+edge} {vdd} {t0+5*tref+wwarm} {vdd} {t0+5*tref+wwarm+edge} 0
+ {t0+6*tref} 0 {t0+6*tref+edge} {vdd} {t0+6*tref+w1_0} {vdd} {t0+6*tref+w1_0+edge} 0
+ {t0+7*tref} 0 {t0+7*tref+edge} {vdd} {t0+7*tref+w1_1} {vdd} {t0+7*tref+w1_1+edge} 0
+ {t0+8*tref} 0 {t0+8*tref+edge} {vdd} {t0+8*tref+w1_2} {vdd} {t0+8*tref+w1_2+edge} 0
+ {t0+9*tref} 0 {t0+9*tref+edge} {vdd} {t0+9*tref+w1_3} {vdd} {t0+9*tref+w1_3+edge} 0
+ {t0+10*tref} 0 {t0+10*tref+edge} {vdd} {t0+10*tref+wwarm} {vdd} {t0+10*tref+wwarm+edge} 0
+ {t0+11*tref} 0 {t0+11*tref+edge} {vdd} {t0+11*tref+w2_0} {vdd} {t0+11*tref+w2_0+edge} 0
+ {t0+12*tref} 0 {t0+12*tref+edge} {vdd} {t0+12*tref+w2_1} {vdd} {t0+12*tref+w2_1+edge} 0
+ {t0+13*tref} 0 {t0+13*tref+edge} {vdd} {t0+13*tref+w2_2} {vdd} {t0+13*tref+w2_2+edge} 0
+ {t0+14*tref} 0 {t0+14*tref+edge} {vdd} {t0+14*tref+w2_3} {vdd} {t0+14*tref+w2_3+edge} 0
+ {t0+15*tref} 0 {t0+15*tref+edge} {vdd} {t0+15*tref+wwarm} {vdd} {t0+15*tref+wwarm+edge} 0
+ {t0+16*tref} 0 {t0+16*tref+edge} {vdd} {t0+16*tref+w3_0} {vdd} {t0+16*tref+w3_0+edge} 0
+ {t0+17*tref} 0 {t0+17*tref+edge} {vdd} {t0+17*tref+w3_1} {vdd} {t0+17*tref+w3_1+edge} 0
+ {t0+18*tref} 0 {t0+18*tref+edge} {vdd} {t0+18*tref+w3_2} {vdd} {t0+18*tref+w3_2+edge} 0
+ {t0+19*tref} 0 {t0+19*tref+edge} {vdd} {t0+19*tref+w3_3} {vdd} {t0+19*tref+w3_3+edge} 0
+ {t0+20*tref} 0 {t0+20*tref+edge} {vdd} {t0+20*tref+wwarm} {vdd} {t0+20*tref+wwarm+edge} 0
+ {t0+21*tref} 0 {t0+21*tref+edge} {vdd} {t0+21*tref+w4_0} {vdd} {t0+21*tref+w4_0+edge} 0
+ {t0+22*tref} 0 {t0+22*tref+edge} {vdd} {t0+22*tref+w4_1} {vdd} {t0+22*tref+w4_1+edge} 0
+ {t0+23*tref} 0 {t0+23*tref+edge} {vdd} {t0+23*tref+w4_2} {vdd} {t0+23*tref+w4_2+edge} 0
+ {t0+24*tref} 0 {t0+24*tref+edge} {vdd} {t0+24*tref+w4_3} {vdd} {t0+24*tref+w4_3+edge} 0
+ {t0+25*tref} 0 {t0+25*tref+edge} {vdd} {t0+25*tref+wwarm} {vdd} {t0+25*tref+wwarm+edge} 0
+ {t0+26*tref} 0 {t0+26*tref+edge} {vdd} {t0+26*tref+w5_0} {vdd} {t0+26*tref+w5_0+edge} 0
+ {t0+27*tref} 0 {t0+27*tref+edge} {vdd} {t0+27*tref+w5_1} {vdd} {t0+27*tref+w5_1+edge} 0
+ {t0+28*tref} 0 {t0+28*tref+edge} {vdd} {t0+28*tref+w5_2} {vdd} {t0+28*tref+w5_2+edge} 0
+ {t0+29*tref} 0 {t0+29*tref+edge} {vdd} {t0+29*tref+w5_3} {vdd} {t0+29*tref+w5_3+edge} 0
+ {t0+30*tref} 0 {t0+30*tref+edge} {vdd} {t0+30*tref+wwarm} {vdd} {t0+30*tref+wwarm+edge} 0
+ {t0+31*tref} 0 {t0+31*tref+edge} {vdd} {t0+31*tref+w6_0} {vdd} {t0+31*tref+w6_0+edge} 0
+ {t0+32*tref} 0 {t0+32*tref+edge} {vdd} {t0+32*tref+w6_1} {vdd} {t0+32*tref+w6_1+edge} 0
+ {t0+33*tref} 0 {t0+33*tref+edge} {vdd} {t0+33*tref+w6_2} {vdd} {t0+33*tref+w6_2+edge} 0
+ {t0+34*tref} 0 {t0+34*tref+edge} {vdd} {t0+34*tref+w6_3} {vdd} {t0+34*tref+w6_3+edge} 0
+ {t0+35*tref} 0 {t0+35*tref+edge} {vdd} {t0+35*tref+wwarm} {vdd} {t0+35*tref+wwarm+edge} 0
+ {t0+36*tref} 0 {t0+36*tref+edge} {vdd} {t0+36*tref+w7_0} {vdd} {t0+36*tref+w7_0+edge} 0
+ {t0+37*tref} 0 {t0+37*tref+edge} {vdd} {t0+37*tref+w7_1} {vdd} {t0+37*tref+w7_1+edge} 0
+ {t0+38*tref} 0 {t0+38*tref+edge} {vdd} {t0+38*tref+w7_2} {vdd} {t0+38*tref+w7_2+edge} 0
+ {t0+39*tref} 0 {t0+39*tref+edge} {vdd} {t0+39*tref+w7_3} {vdd} {t0+39*tref+w7_3+edge} 0
+ {t0+40*tref} 0 {t0+40*tref+edge} {vdd} {t0+40*tref+wlong} {vdd} {t0+40*tref+wlong+edge} 0)
Rup ups up 200
Vdn dns 0 PWL(0 0
+ {t0+0*tref} 0 {t0+0*tref+edge} {vdd} {t0+0*tref+wwarm} {vdd} {t0+0*tref+wwarm+edge} 0
+ {t0+1*tref} 0 {t0+1*tref+edge} {vdd} {t0+1*tref+w0_0} {vdd} {t0+1*tref+w0_0+edge} 0
+ {t0+2*tref} 0 {t0+2*tref+edge} {vdd} {t0+2*tref+w0_1} {vdd} {t0+2*tref+w0_1+edge} 0
+ {t0+3*tref} 0 {t0+3*tref+edge} {vdd} {t0+3*tref+w0_2} {vdd} {t0+3*tref+w0_2+edge} 0
+ {t0+4*tref} 0 {t0+4*tref+edge} {vdd} {t0+4*tref+w0_3} {vdd} {t0+4*tref+w0_3+edge} 0
+ {t0+5*tref} 0 {t0+5*tref+edge} {vdd} {t0+5*tref+wwarm} {vdd} {t0+5*tref+wwarm+edge} 0
+ {t0+6*tref} 0 {t0+6*tref+edge} {vdd} {t0+6*tref+w1_0} {vdd} {t0+6*tref+w1_0+edge} 0
+ {t0+7*tref} 0 {t0+7*tref+edge} {vdd} {t0+7*tref+w1_1} {vdd} {t0+7*tref+w1_1+edge} 0
+ {t0+8*tref} 0 {t0+8*tref+edge} {vdd} {t0+8*tref+w1_2} {vdd} {t0+8*tref+w1_2+edge} 0
+ {t0+9*tref} 0 {t0+9*tref+edge} {vdd} {t0+9*tref+w1_3} {vdd} {t0+9*tref+w1_3+edge} 0
+ {t0+10*tref} 0 {t0+10*tref+edge} {vdd} {t0+10*tref+wwarm} {vdd} {t0+10*tref+wwarm+edge} 0
+ {t0+11*tref} 0 {t0+11*tref+edge} {vdd} {t0+11*tref+w2_0} {vdd} {t0+11*tref+w2_0+edge} 0
+ {t0+12*tref} 0 {t0+12*tref+edge} {vdd} {t0+12*tref+w2_1} {vdd} {t0+12*tref+w2_1+edge} 0
+ {t0+13*tref} 0 {t0+13*tref+edge} {vdd} {t0+13*tref+w2_2} {vdd} {t0+13*tref+w2_2+edge} 0
+ {t0+14*tref} 0 {t0+14*tref+edge} {vdd} {t0+14*tref+w2_3} {vdd} {t0+14*tref+w2_3+edge} 0
+ {t0+15*tref} 0 {t0+15*tref+edge} {vdd} {t0+15*tref+wwarm} {vdd} {t0+15*tref+wwarm+edge} 0
+ {t0+16*tref} 0 {t0+16*tref+edge} {vdd} {t0+16*tref+w3_0} {vdd} {t0+16*tref+w3_0+edge} 0
+ {t0+17*tref} 0 {t0+17*tref+edge} {vdd} {t0+17*tref+w3_1} {vdd} {t0+17*tref+w3_1+edge} 0
+ {t0+18*tref} 0 {t0+18*tref+edge} {vdd} {t0+18*tref+w3_2} {vdd} {t0+18*tref+w3_2+edge} 0
+ {t0+19*tref} 0 {t0+19*tref+edge} {vdd} {t0+19*tref+w3_3} {vdd} {t0+19*tref+w3_3+edge} 0
+ {t0+20*tref} 0 {t0+20*tref+edge} {vdd} {t0+20*tref+wwarm} {vdd} {t0+20*tref+wwarm+edge} 0
+ {t0+21*tref} 0 {t0+21*tref+edge} {vdd} {t0+21*tref+w4_0} {vdd} {t0+21*tref+w4_0+edge} 0
+ {t0+22*tref} 0 {t0+22*tref+edge} {vdd} {t0+22*tref+w4_1} {vdd} {t0+22*tref+w4_1+edge} 0
+ {t0+23*tref} 0 {t0+23*tref+edge} {vdd} {t0+23*tref+w4_2} {vdd} {t0+23*tref+w4_2+edge} 0
+ {t0+24*tref} 0 {t0+24*tref+edge} {vdd} {t0+24*tref+w4_3} {vdd} {t0+24*tref+w4_3+edge} 0
+ {t0+25*tref} 0 {t0+25*tref+edge} {vdd} {t0+25*tref+wwarm} {vdd} {t0+25*tref+wwarm+edge} 0
+ {t0+26*tref} 0 {t0+26*tref+edge} {vdd} {t0+26*tref+w5_0} {vdd} {t0+26*tref+w5_0+edge} 0
+ {t0+27*tref} 0 {t0+27*tref+edge} {vdd} {t0+27*tref+w5_1} {vdd} {t0+27*tref+w5_1+edge} 0
+ {t0+28*tref} 0 {t0+28*tref+edge} {vdd} {t0+28*tref+w5_2} {vdd} {t0+28*tref+w5_2+edge} 0
+ {t0+29*tref} 0 {t0+29*tref+edge} {vdd} {t0+29*tref+w5_3} {vdd} {t0+29*tref+w5_3+edge} 0
+ {t0+30*tref} 0 {t0+30*tref+edge} {vdd} {t0+30*tref+wwarm} {vdd} {t0+30*tref+wwarm+edge} 0
+ {t0+31*tref} 0 {t0+31*tref+edge} {vdd} {t0+31*tref+w6_0} {vdd} {t0+31*tref+w6_0+edge} 0
+ {t0+32*tref} 0 {t0+32*tref+edge} {vdd} {t0+32*tref+w6_1} {vdd} {t0+32*tref+w6_1+edge} 0
+ {t0+33*tref} 0 {t0+33*tref+edge} {vdd} {t0+33*tref+w6_2} {vdd} {t0+33*tref+w6_2+edge} 0
+ {t0+34*tref} 0 {t0+34*tref+edge} {vdd} {t0+34*tref+w6_3} {vdd} {t0+34*tref+w6_3+edge} 0
+ {t0+35*tref} 0 {t0+35*tref+edge} {vdd} {t0+35*tref+wwarm} {vdd} {t0+35*tref+wwarm+edge} 0
+ {t0+36*tref} 0 {t0+36*tref+edge} {vdd} {t0+36*tref+w7_0} {vdd} {t0+36*tref+w7_0+edge} 0
+ {t0+37*tref} 0 {t0+37*tref+edge} {vdd} {t0+37*tref+w7_1} {vdd} {t0+37*tref+w7_1+edge} 0
+ {t0+38*tref} 0 {t0+38*tref+edge} {vdd} {t0+38*tref+w7_2} {vdd} {t0+38*tref+w7_2+edge} 0
+ {t0+39*tref} 0 {t0+39*tref+edge} {vdd} {t0+39*tref+w7_3} {vdd} {t0+39*tref+w7_3+edge} 0
+ {t0+40*tref} 0 {t0+40*tref+edge} {vdd} {t0+40*tref+wlong} {vdd} {t0+40*tref+wlong+edge} 0)
Rdn dns dn 200
Cpfd_up up 0 5f
Cpfd_dn dn 0 5f

* width code, stepped midway between the groups
Vc2 c2s 0 PWL(0 0
+ {t0+20*tref-settle} 0 {t0+20*tref-settle+edge} {vdd})
Rc2 c2s code2 1k
Vc1 c1s 0 PWL(0 0
+ {t0+10*tref-settle} 0 {t0+10*tref-settle+edge} {vdd}
+ {t0+20*tref-settle} {vdd} {t0+20*tref-settle+edge} 0
+ {t0+30*tref-settle} 0 {t0+30*tref-settle+edge} {vdd})
Rc1 c1s code1 1k
Vc0 c0s 0 PWL(0 0
+ {t0+5*tref-settle} 0 {t0+5*tref-settle+edge} {vdd}
+ {t0+10*tref-settle} {vdd} {t0+10*tref-settle+edge} 0
+ {t0+15*tref-settle} 0 {t0+15*tref-settle+edge} {vdd}
+ {t0+20*tref-settle} {vdd} {t0+20*tref-settle+edge} 0
+ {t0+25*tref-settle} 0 {t0+25*tref-settle+edge} {vdd}
+ {t0+30*tref-settle} {vdd} {t0+30*tref-settle+edge} 0
+ {t0+35*tref-settle} 0 {t0+35*tref-settle+edge} {vdd})
Rc0 c0s code0 1k

Xgen vdd 0 up dn code2 code1 code0 ib_pgen su sd sub sdb pulse_gen

* loads: the steering legs of the integrating ring in gear and the line's steering gates
* The ring's stage bias is a pair of its diodes at 95 uA, which gives its pb and nb at tt.
Rsp3 ib_ring spare 1k
Rsp4 ib_line spare 1k
Ipb pbl 0 95u
XLpb pbl pbl vdd_ring vdd_ring sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u
Inb vdd_ring nbl 95u
XLnb nbl nbl 0 0 sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLsu nbl pbl su vdd sg13_lv_pmos w=1.38u l=1u as=0.4692p ad=0.4692p ps=3.44u pd=3.44u
XLsug nbl pbl su vdd sg13_lv_pmos w=1.38u l=1u as=0.4692p ad=0.4692p ps=3.44u pd=3.44u
XLpsd sdnl sd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLnsd sdnl sd 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLsd nbl nbl sdnl 0 sg13_lv_nmos w=0.68u l=1u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XLsdg nbl nbl sdnl 0 sg13_lv_nmos w=0.7u l=1u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XLpun sunl su vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLnun sunl su 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLprc sunx su vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLnrc sunx su 0 0 sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XLpsn sdnx sd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLnsn sdnx sd 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLpra psdx sd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLnra psdx sd 0 0 sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Cl_sdnl sdnl 0 3f
Cl_sunl sunl 0 5f
Cl_sunx sunx 0 20f
Cl_sdnx sdnx 0 5f
Cl_psdx psdx 0 20f
Cw_su_bus su 0 15f
Cw_sd_bus sd 0 15f

* Shunts of 1 Gohm on every node let the operating point converge at ss and -40 C.
.options method=gear rshunt=1e9
.tran 5p {tstop} 0 20p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pulse_gen.dat v(up) v(dn) v(su) v(sd)
quit 0
.endc
.end
