pulse_gen testbench: output against input width, memory and levels under the ring and line steering legs
.include corner.spice
.include cells.spice

.param code=5
.param tref=20n edge=50p t0=40n
.param bit2={floor(code/4)}
.param bit1={floor((code-4*bit2)/2)}
.param bit0={code-4*bit2-2*bit1}

* pulse widths, one pulse a reference period on each input
.param u1=1n u2=0.1n u3=0.25n u4=0.5n u5=1n u6=2n u7=4n u8=8n u9=0.25n u10=0.3n u11=0.2n
.param d1=1n d2=0.1n d3=0.25n d4=0.5n d5=1n d6=2n d7=4n d8=8n d9=0.25n d10=0.2n d11=0.3n
.param tstop={t0+11*tref}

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
+ {t0} 0 {t0+edge} {vdd} {t0+u1} {vdd} {t0+u1+edge} 0
+ {t0+1*tref} 0 {t0+1*tref+edge} {vdd} {t0+1*tref+u2} {vdd} {t0+1*tref+u2+edge} 0
+ {t0+2*tref} 0 {t0+2*tref+edge} {vdd} {t0+2*tref+u3} {vdd} {t0+2*tref+u3+edge} 0
+ {t0+3*tref} 0 {t0+3*tref+edge} {vdd} {t0+3*tref+u4} {vdd} {t0+3*tref+u4+edge} 0
+ {t0+4*tref} 0 {t0+4*tref+edge} {vdd} {t0+4*tref+u5} {vdd} {t0+4*tref+u5+edge} 0
+ {t0+5*tref} 0 {t0+5*tref+edge} {vdd} {t0+5*tref+u6} {vdd} {t0+5*tref+u6+edge} 0
+ {t0+6*tref} 0 {t0+6*tref+edge} {vdd} {t0+6*tref+u7} {vdd} {t0+6*tref+u7+edge} 0
+ {t0+7*tref} 0 {t0+7*tref+edge} {vdd} {t0+7*tref+u8} {vdd} {t0+7*tref+u8+edge} 0
+ {t0+8*tref} 0 {t0+8*tref+edge} {vdd} {t0+8*tref+u9} {vdd} {t0+8*tref+u9+edge} 0
+ {t0+9*tref} 0 {t0+9*tref+edge} {vdd} {t0+9*tref+u10} {vdd} {t0+9*tref+u10+edge} 0
+ {t0+10*tref} 0 {t0+10*tref+edge} {vdd} {t0+10*tref+u11} {vdd} {t0+10*tref+u11+edge} 0)
Rup ups up 200
Vdn dns 0 PWL(0 0
+ {t0} 0 {t0+edge} {vdd} {t0+d1} {vdd} {t0+d1+edge} 0
+ {t0+1*tref} 0 {t0+1*tref+edge} {vdd} {t0+1*tref+d2} {vdd} {t0+1*tref+d2+edge} 0
+ {t0+2*tref} 0 {t0+2*tref+edge} {vdd} {t0+2*tref+d3} {vdd} {t0+2*tref+d3+edge} 0
+ {t0+3*tref} 0 {t0+3*tref+edge} {vdd} {t0+3*tref+d4} {vdd} {t0+3*tref+d4+edge} 0
+ {t0+4*tref} 0 {t0+4*tref+edge} {vdd} {t0+4*tref+d5} {vdd} {t0+4*tref+d5+edge} 0
+ {t0+5*tref} 0 {t0+5*tref+edge} {vdd} {t0+5*tref+d6} {vdd} {t0+5*tref+d6+edge} 0
+ {t0+6*tref} 0 {t0+6*tref+edge} {vdd} {t0+6*tref+d7} {vdd} {t0+6*tref+d7+edge} 0
+ {t0+7*tref} 0 {t0+7*tref+edge} {vdd} {t0+7*tref+d8} {vdd} {t0+7*tref+d8+edge} 0
+ {t0+8*tref} 0 {t0+8*tref+edge} {vdd} {t0+8*tref+d9} {vdd} {t0+8*tref+d9+edge} 0
+ {t0+9*tref} 0 {t0+9*tref+edge} {vdd} {t0+9*tref+d10} {vdd} {t0+9*tref+d10+edge} 0
+ {t0+10*tref} 0 {t0+10*tref+edge} {vdd} {t0+10*tref+d11} {vdd} {t0+10*tref+d11+edge} 0)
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

* loads: ring and line at mid trim, gear on so that every steering leg hangs on su and sd
Vhigh highs 0 {vdd}
Rhigh highs high 1k
Vlow lows 0 0
Rlow lows low 1k
Xring vdd_ring 0 ib_ring high low low low low low low low high low low low low low
+ su sd high low ring_out int_ring
Xline vdd_line 0 ib_line high low low low low low low low high low low low low low
+ su sd low line_out vcdl
Cring ring_out 0 10f
Cline line_out 0 5f

* Shunts of 1 Gohm on every node let the operating point converge at ss and -40 C.
.options method=trap rshunt=1e9
.tran 5p {tstop} 0 10p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pulse_gen.dat v(up) v(dn) v(su) v(sd) v(sub) v(sdb)
quit 0
.endc
.end
