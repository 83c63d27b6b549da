pulse_gen testbench: output against input width, window, memory and levels under the ring legs and the line's gates
.include corner.spice
.include cells.spice

.param code=3
.param tref=20n edge=50p t0=40n
.param bit2={floor(code/4)}
.param bit1={floor((code-4*bit2)/2)}
.param bit0={code-4*bit2-2*bit1}

* input widths, one pulse a reference period; the 20 ns input takes two periods
.param u0=1n u1=0.15n u2=0.2n u3=0.25n u4=0.3n u5=0.4n u6=0.5n u7=0.6n u8=0.7n u9=0.8n
.param u10=1n u11=1.2n u12=1.4n u13=1.7n u14=2n u15=8n u16=0.3n u17=20n u19=0.3n
.param d0=1n d1=0.15n d2=0.2n d3=0.25n d4=0.4n d5=0.3n d6=0.5n d7=0.6n d8=0.7n d9=0.8n
.param d10=1n d11=1.2n d12=1.4n d13=1.7n d14=2n d15=8n d16=0.3n d17=20n d19=0.3n
.param tstop={t0+20*tref}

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

* input trains through the PFD output impedance
Vup ups 0 PWL(0 0
+ {t0+0*tref} 0 {t0+0*tref+edge} {vdd} {t0+0*tref+u0} {vdd} {t0+0*tref+u0+edge} 0
+ {t0+1*tref} 0 {t0+1*tref+edge} {vdd} {t0+1*tref+u1} {vdd} {t0+1*tref+u1+edge} 0
+ {t0+2*tref} 0 {t0+2*tref+edge} {vdd} {t0+2*tref+u2} {vdd} {t0+2*tref+u2+edge} 0
+ {t0+3*tref} 0 {t0+3*tref+edge} {vdd} {t0+3*tref+u3} {vdd} {t0+3*tref+u3+edge} 0
+ {t0+4*tref} 0 {t0+4*tref+edge} {vdd} {t0+4*tref+u4} {vdd} {t0+4*tref+u4+edge} 0
+ {t0+5*tref} 0 {t0+5*tref+edge} {vdd} {t0+5*tref+u5} {vdd} {t0+5*tref+u5+edge} 0
+ {t0+6*tref} 0 {t0+6*tref+edge} {vdd} {t0+6*tref+u6} {vdd} {t0+6*tref+u6+edge} 0
+ {t0+7*tref} 0 {t0+7*tref+edge} {vdd} {t0+7*tref+u7} {vdd} {t0+7*tref+u7+edge} 0
+ {t0+8*tref} 0 {t0+8*tref+edge} {vdd} {t0+8*tref+u8} {vdd} {t0+8*tref+u8+edge} 0
+ {t0+9*tref} 0 {t0+9*tref+edge} {vdd} {t0+9*tref+u9} {vdd} {t0+9*tref+u9+edge} 0
+ {t0+10*tref} 0 {t0+10*tref+edge} {vdd} {t0+10*tref+u10} {vdd} {t0+10*tref+u10+edge} 0
+ {t0+11*tref} 0 {t0+11*tref+edge} {vdd} {t0+11*tref+u11} {vdd} {t0+11*tref+u11+edge} 0
+ {t0+12*tref} 0 {t0+12*tref+edge} {vdd} {t0+12*tref+u12} {vdd} {t0+12*tref+u12+edge} 0
+ {t0+13*tref} 0 {t0+13*tref+edge} {vdd} {t0+13*tref+u13} {vdd} {t0+13*tref+u13+edge} 0
+ {t0+14*tref} 0 {t0+14*tref+edge} {vdd} {t0+14*tref+u14} {vdd} {t0+14*tref+u14+edge} 0
+ {t0+15*tref} 0 {t0+15*tref+edge} {vdd} {t0+15*tref+u15} {vdd} {t0+15*tref+u15+edge} 0
+ {t0+16*tref} 0 {t0+16*tref+edge} {vdd} {t0+16*tref+u16} {vdd} {t0+16*tref+u16+edge} 0
+ {t0+17*tref} 0 {t0+17*tref+edge} {vdd} {t0+17*tref+u17} {vdd} {t0+17*tref+u17+edge} 0
+ {t0+19*tref} 0 {t0+19*tref+edge} {vdd} {t0+19*tref+u19} {vdd} {t0+19*tref+u19+edge} 0)
Rup ups up 200
Vdn dns 0 PWL(0 0
+ {t0+0*tref} 0 {t0+0*tref+edge} {vdd} {t0+0*tref+d0} {vdd} {t0+0*tref+d0+edge} 0
+ {t0+1*tref} 0 {t0+1*tref+edge} {vdd} {t0+1*tref+d1} {vdd} {t0+1*tref+d1+edge} 0
+ {t0+2*tref} 0 {t0+2*tref+edge} {vdd} {t0+2*tref+d2} {vdd} {t0+2*tref+d2+edge} 0
+ {t0+3*tref} 0 {t0+3*tref+edge} {vdd} {t0+3*tref+d3} {vdd} {t0+3*tref+d3+edge} 0
+ {t0+4*tref} 0 {t0+4*tref+edge} {vdd} {t0+4*tref+d4} {vdd} {t0+4*tref+d4+edge} 0
+ {t0+5*tref} 0 {t0+5*tref+edge} {vdd} {t0+5*tref+d5} {vdd} {t0+5*tref+d5+edge} 0
+ {t0+6*tref} 0 {t0+6*tref+edge} {vdd} {t0+6*tref+d6} {vdd} {t0+6*tref+d6+edge} 0
+ {t0+7*tref} 0 {t0+7*tref+edge} {vdd} {t0+7*tref+d7} {vdd} {t0+7*tref+d7+edge} 0
+ {t0+8*tref} 0 {t0+8*tref+edge} {vdd} {t0+8*tref+d8} {vdd} {t0+8*tref+d8+edge} 0
+ {t0+9*tref} 0 {t0+9*tref+edge} {vdd} {t0+9*tref+d9} {vdd} {t0+9*tref+d9+edge} 0
+ {t0+10*tref} 0 {t0+10*tref+edge} {vdd} {t0+10*tref+d10} {vdd} {t0+10*tref+d10+edge} 0
+ {t0+11*tref} 0 {t0+11*tref+edge} {vdd} {t0+11*tref+d11} {vdd} {t0+11*tref+d11+edge} 0
+ {t0+12*tref} 0 {t0+12*tref+edge} {vdd} {t0+12*tref+d12} {vdd} {t0+12*tref+d12+edge} 0
+ {t0+13*tref} 0 {t0+13*tref+edge} {vdd} {t0+13*tref+d13} {vdd} {t0+13*tref+d13+edge} 0
+ {t0+14*tref} 0 {t0+14*tref+edge} {vdd} {t0+14*tref+d14} {vdd} {t0+14*tref+d14+edge} 0
+ {t0+15*tref} 0 {t0+15*tref+edge} {vdd} {t0+15*tref+d15} {vdd} {t0+15*tref+d15+edge} 0
+ {t0+16*tref} 0 {t0+16*tref+edge} {vdd} {t0+16*tref+d16} {vdd} {t0+16*tref+d16+edge} 0
+ {t0+17*tref} 0 {t0+17*tref+edge} {vdd} {t0+17*tref+d17} {vdd} {t0+17*tref+d17+edge} 0
+ {t0+19*tref} 0 {t0+19*tref+edge} {vdd} {t0+19*tref+d19} {vdd} {t0+19*tref+d19+edge} 0)
Rdn dns dn 200
Cpfd_up up 0 5f
Cpfd_dn dn 0 5f

* width code
Vc2 c2s 0 {vdd*bit2}
Rc2 c2s code2 1k
Vc1 c1s 0 {vdd*bit1}
Rc1 c1s code1 1k
Vc0 c0s 0 {vdd*bit0}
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
meas tran idd_avg avg i(Vdd) from=40n to=440n
meas tran idd_idle avg i(Vdd) from=332n to=339n
set wr_singlescale
set wr_vecnames
wrdata pulse_gen.dat v(up) v(dn) v(su) v(sd) v(sub) v(sdb) v(xgen.rampu) v(xgen.rampd) v(xgen.tmu) v(xgen.cu)
quit 0
.endc
.end
