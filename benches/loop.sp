* spanlock closed loop from presets
.include corner.spice
.include cells.spice
.include top.spice

.param ratio=12 band=8 code=5 trim=128 fine=32
.param t_run=100n t_div=95n tstop=4.1u tstep=30p
.param t_en=2n t_pfd2=125n t_main=90n
.param rsrc=1k redge=100p

* bit of a code
.func bit(value, weight) {vdd*(floor(value/weight) - 2*floor(value/(2*weight)))}

vdd vdd 0 {vdd}

* reference, 50 MHz through its source impedance
vref refsrc 0 pulse(0 {vdd} 20n {redge} {redge} {10n-redge} 20n)
rref refsrc ref 200

* sequence of the controller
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
vt7 t7s 0 {bit(trim, 128)}
vt6 t6s 0 {bit(trim, 64)}
vt5 t5s 0 {bit(trim, 32)}
vt4 t4s 0 {bit(trim, 16)}
vt3 t3s 0 {bit(trim, 8)}
vt2 t2s 0 {bit(trim, 4)}
vt1 t1s 0 {bit(trim, 2)}
vt0 t0s 0 {bit(trim, 1)}
rt7 t7s trim7 {rsrc}
rt6 t6s trim6 {rsrc}
rt5 t5s trim5 {rsrc}
rt4 t4s trim4 {rsrc}
rt3 t3s trim3 {rsrc}
rt2 t2s trim2 {rsrc}
rt1 t1s trim1 {rsrc}
rt0 t0s trim0 {rsrc}
vf5 f5s 0 {bit(fine, 32)}
vf4 f4s 0 {bit(fine, 16)}
vf3 f3s 0 {bit(fine, 8)}
vf2 f2s 0 {bit(fine, 4)}
vf1 f1s 0 {bit(fine, 2)}
vf0 f0s 0 {bit(fine, 1)}
rf5 f5s fine5 {rsrc}
rf4 f4s fine4 {rsrc}
rf3 f3s fine3 {rsrc}
rf2 f2s fine2 {rsrc}
rf1 f1s fine1 {rsrc}
rf0 f0s fine0 {rsrc}

* the IP
xdut vdd 0 ref en run gear rst_main rst_pfd2 rst_div
+ ratio3 ratio2 ratio1 ratio0 band3 band2 band1 band0 code2 code1 code0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0
+ clk_out div lead wide lead2 wide2 spanlock

* loads of the logic inputs
clead lead 0 5f
cwide wide 0 5f
clead2 lead2 0 5f
cwide2 wide2 0 5f

.options method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let idd = -i(vdd)
let ref_p = xdut.ref_p
wrdata loop_wave.txt ref_p div clk_out idd xdut.vf_p xdut.vf_n xdut.iring xdut.delayed
print length(time)
.endc
.end
