* spanlock closed loop from presets
.include corner.spice
.include cells.spice
.include top.spice

.param ratio=12 band=8 code=5 trim=128 fine=32 frac=0 center=1024
.param t_run=400n t_div=395n tstop=2.2u tstep=100p
.param t_en=310n t_pfd2=425n t_main=430n
.param t_rstn=10n t_load=15n t_track=25n
.param rsrc=1k redge=100p

* bit of a code
.func bit(value, weight) {vdd*(floor(value/weight) - 2*floor(value/(2*weight)))}

vdd vdd 0 {vdd}

* reference, 50 MHz through its source impedance, with its frequency step
.include ref_source.spice
rref refsrc ref 200

* sequence of the controller, bias already running as after standby
vbias bias_ens 0 {vdd}
rbias bias_ens bias_en {rsrc}
ven ens 0 pwl(0 0 {t_en} 0 {t_en+redge} {vdd})
vrun runs 0 pwl(0 0 {t_run} 0 {t_run+redge} {vdd})
vrstm rstms 0 pwl(0 {vdd} {t_main} {vdd} {t_main+redge} 0)
vrst2 rst2s 0 pwl(0 {vdd} {t_pfd2} {vdd} {t_pfd2+redge} 0)
vrstd rstds 0 pwl(0 {vdd} {t_div} {vdd} {t_div+redge} 0)
vgear gears 0 0
ren ens en {rsrc}
rrun runs run {rsrc}
rrstm rstms rst_main {rsrc}
rrst2 rst2s rst_pfd2 {rsrc}
rrstd rstds rst_div {rsrc}
rgear gears gear {rsrc}

* codes
vr3 r3s 0 {bit(ratio, 8)}
vr2 r2s 0 {bit(ratio, 4)}
vr1 r1s 0 {bit(ratio, 2)}
vr0 r0s 0 {bit(ratio, 1)}
rr3 r3s ratio3 {rsrc}
rr2 r2s ratio2 {rsrc}
rr1 r1s ratio1 {rsrc}
rr0 r0s ratio0 {rsrc}
vb3 b3s 0 {bit(band, 8)}
vb2 b2s 0 {bit(band, 4)}
vb1 b1s 0 {bit(band, 2)}
vb0 b0s 0 {bit(band, 1)}
rb3 b3s band3 {rsrc}
rb2 b2s band2 {rsrc}
rb1 b1s band1 {rsrc}
rb0 b0s band0 {rsrc}
vc2 c2s 0 {bit(code, 4)}
vc1 c1s 0 {bit(code, 2)}
vc0 c0s 0 {bit(code, 1)}
rc2 c2s code2 {rsrc}
rc1 c1s code1 {rsrc}
rc0 c0s code0 {rsrc}
* centering code
vce10 ce10s 0 {bit(center, 1024)}
vce9 ce9s 0 {bit(center, 512)}
vce8 ce8s 0 {bit(center, 256)}
vce7 ce7s 0 {bit(center, 128)}
vce6 ce6s 0 {bit(center, 64)}
vce5 ce5s 0 {bit(center, 32)}
vce4 ce4s 0 {bit(center, 16)}
vce3 ce3s 0 {bit(center, 8)}
vce2 ce2s 0 {bit(center, 4)}
vce1 ce1s 0 {bit(center, 2)}
vce0 ce0s 0 {bit(center, 1)}
rce10 ce10s center10 {rsrc}
rce9 ce9s center9 {rsrc}
rce8 ce8s center8 {rsrc}
rce7 ce7s center7 {rsrc}
rce6 ce6s center6 {rsrc}
rce5 ce5s center5 {rsrc}
rce4 ce4s center4 {rsrc}
rce3 ce3s center3 {rsrc}
rce2 ce2s center2 {rsrc}
rce1 ce1s center1 {rsrc}
rce0 ce0s center0 {rsrc}
* integrator trim and ring hold through d_cosim, clocked by the reference
.param image="int_trim.vvp"
vpc7 pc7 0 {bit(trim, 128)}
vpc6 pc6 0 {bit(trim, 64)}
vpc5 pc5 0 {bit(trim, 32)}
vpc4 pc4 0 {bit(trim, 16)}
vpc3 pc3 0 {bit(trim, 8)}
vpc2 pc2 0 {bit(trim, 4)}
vpc1 pc1 0 {bit(trim, 2)}
vpc0 pc0 0 {bit(trim, 1)}
vpf5 pf5 0 {bit(fine, 32)}
vpf4 pf4 0 {bit(fine, 16)}
vpf3 pf3 0 {bit(fine, 8)}
vpf2 pf2 0 {bit(fine, 4)}
vpf1 pf1 0 {bit(fine, 2)}
vpf0 pf0 0 {bit(fine, 1)}
vpq17 pq17 0 {bit(frac, 131072)}
vpq16 pq16 0 {bit(frac, 65536)}
vpq15 pq15 0 {bit(frac, 32768)}
vpq14 pq14 0 {bit(frac, 16384)}
vpq13 pq13 0 {bit(frac, 8192)}
vpq12 pq12 0 {bit(frac, 4096)}
vpq11 pq11 0 {bit(frac, 2048)}
vpq10 pq10 0 {bit(frac, 1024)}
vpq9 pq9 0 {bit(frac, 512)}
vpq8 pq8 0 {bit(frac, 256)}
vpq7 pq7 0 {bit(frac, 128)}
vpq6 pq6 0 {bit(frac, 64)}
vpq5 pq5 0 {bit(frac, 32)}
vpq4 pq4 0 {bit(frac, 16)}
vpq3 pq3 0 {bit(frac, 8)}
vpq2 pq2 0 {bit(frac, 4)}
vpq1 pq1 0 {bit(frac, 2)}
vpq0 pq0 0 {bit(frac, 1)}
vrstn rstn 0 pwl(0 0 {t_rstn} 0 {t_rstn+redge} {vdd})
vload load 0 pwl(0 0 {t_load} 0 {t_load+redge} {vdd} {t_track} {vdd} {t_track+redge} 0)
vtrack track 0 pwl(0 0 {t_track} 0 {t_track+redge} {vdd})
vfast fast 0 0
vholden holden 0 pwl(0 0 {t_main} 0 {t_main+redge} {vdd})

* One threshold for both levels, because a level between in_low and in_high
* reads as x and Verilog takes 0-x-1 as two rising clock edges.
ain [ref rstn lead track fast load pc7 pc6 pc5 pc4 pc3 pc2 pc1 pc0
+ pf5 pf4 pf3 pf2 pf1 pf0 pq17 pq16 pq15 pq14 pq13 pq12 pq11 pq10 pq9 pq8
+ pq7 pq6 pq5 pq4 pq3 pq2 pq1 pq0 lead2 wide2 holden]
+ [d_clk d_rstn d_lead d_track d_fast d_load d_pc7 d_pc6 d_pc5 d_pc4 d_pc3 d_pc2 d_pc1 d_pc0
+ d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0 d_pq17 d_pq16 d_pq15 d_pq14 d_pq13 d_pq12 d_pq11 d_pq10
+ d_pq9 d_pq8 d_pq7 d_pq6 d_pq5 d_pq4 d_pq3 d_pq2 d_pq1 d_pq0 d_lead2 d_wide2 d_holden] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [d_clk d_rstn d_lead d_track d_fast d_load d_pc7 d_pc6 d_pc5 d_pc4 d_pc3 d_pc2 d_pc1 d_pc0
+ d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0 d_pq17 d_pq16 d_pq15 d_pq14 d_pq13 d_pq12 d_pq11 d_pq10
+ d_pq9 d_pq8 d_pq7 d_pq6 d_pq5 d_pq4 d_pq3 d_pq2 d_pq1 d_pq0 d_lead2 d_wide2 d_holden]
+ [d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_hold] int_trim
.model int_trim d_cosim simulation="ivlng" sim_args=[{image}] delay=100p
aout [d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_hold]
+ [t7s t6s t5s t4s t3s t2s t1s t0s f5s f4s f3s f2s f1s f0s holds] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
rt7 t7s trim7 {rsrc}
rt6 t6s trim6 {rsrc}
rt5 t5s trim5 {rsrc}
rt4 t4s trim4 {rsrc}
rt3 t3s trim3 {rsrc}
rt2 t2s trim2 {rsrc}
rt1 t1s trim1 {rsrc}
rt0 t0s trim0 {rsrc}
rf5 f5s fine5 {rsrc}
rf4 f4s fine4 {rsrc}
rf3 f3s fine3 {rsrc}
rf2 f2s fine2 {rsrc}
rf1 f1s fine1 {rsrc}
rf0 f0s fine0 {rsrc}
rhold holds hold {rsrc}

* divider step of the gain trim, idle in this run
vstep steps 0 0
rstep steps step {rsrc}

* the IP
xdut vdd 0 ref bias_en en run gear hold step rst_main rst_pfd2 rst_div
+ ratio3 ratio2 ratio1 ratio0 band3 band2 band1 band0 code2 code1 code0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0
+ center10 center9 center8 center7 center6 center5 center4 center3 center2 center1 center0
+ clk_out div lead wide lead2 wide2 iring spanlock

* loads of the logic inputs
clead lead 0 5f
cwide wide 0 5f
clead2 lead2 0 5f
cwide2 wide2 0 5f
ciring iring 0 5f

* Keep only what the bench reads, because every node over a 4 us run holds
* about 2 GB and six runs share a machine in CI.
.save v(xdut.ref_p) v(div) v(clk_out) i(vdd) v(xdut.up) v(xdut.dn) v(fine0)
+ v(xdut.vf_p) v(xdut.vf_n) v(iring) v(xdut.delayed)

* At slow the operating point of the whole IP does not converge by Newton
* iteration alone, and gmin stepping lands on a state with half the supply
* current. A shunt on every node lets it converge. At 1 TOhm it ran the
* integrating ring 1.2 % slow at fast, so it is 100 TOhm.
.options method=trap vntol=1e-5 abstol=1e-10 rshunt=1e14
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
* XSPICE bridges would cut trtol to 1 for the whole circuit and double the
* time points; the bridges here carry only logic levels, so keep the default.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
rusage time totiter traniter tranpoints
let idd = -i(vdd)
let ref_p = xdut.ref_p
let up_main = xdut.up
let dn_main = xdut.dn
wrdata loop_wave.txt ref_p div clk_out idd up_main dn_main fine0 xdut.vf_p xdut.vf_n iring xdut.delayed
print length(time)
.endc
.end
