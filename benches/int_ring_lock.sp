* int_ring testbench in the lock state: frequency with the pulse generator driving both legs
.include corner.spice
.include cells.spice

.param trim=128 fine=32 code=5
.param steps=400 period=20n
.param skip=3 cycles=30
* expected ring period and margin, which set the run length
.param expect=20n slack=1.5
* The ring starts 0.4 ns after a reference rising edge, two cycles after the
* detector starts, so the pulse generator has settled into its pattern. The
* generator's outputs start with UP, and the delay puts them near 0.51 of the
* ring's cycle, where the line's delay puts them in lock.
.param trun=45.4n tref0=5n
.param edge=100p

.param tstep={period/steps}
.param tstop={trun+(skip+cycles+1)*expect*slack}
.param c2={floor(code/4)} c1={floor(code/2)-2*floor(code/4)} c0={code-2*floor(code/2)}

* supplies
Vring vdd_ring 0 {vdd}
Vline vdd_line 0 {vdd}
Vpgen vdd_pgen 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vbias vdd_bias 0 {vdd}

* bias block, spare sinks held at a diode level
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd_bias 0 en ib_ring ib_line ib_v2i ib_pgen ib_buf ib_pfd bias
Vspare spare 0 0.6
Rsp1 ib_v2i spare 1k
Rsp3 ib_buf spare 1k

* trim codes, one code for ring and line
.param t7={floor(trim/128)-2*floor(trim/256)} t6={floor(trim/64)-2*floor(trim/128)}
.param t5={floor(trim/32)-2*floor(trim/64)} t4={floor(trim/16)-2*floor(trim/32)}
.param t3={floor(trim/8)-2*floor(trim/16)} t2={floor(trim/4)-2*floor(trim/8)}
.param t1={floor(trim/2)-2*floor(trim/4)} t0={trim-2*floor(trim/2)}
.param f5={floor(fine/32)-2*floor(fine/64)} f4={floor(fine/16)-2*floor(fine/32)}
.param f3={floor(fine/8)-2*floor(fine/16)} f2={floor(fine/4)-2*floor(fine/8)}
.param f1={floor(fine/2)-2*floor(fine/4)} f0={fine-2*floor(fine/2)}
Vt7 t7s 0 {t7*vdd}
Vt6 t6s 0 {t6*vdd}
Vt5 t5s 0 {t5*vdd}
Vt4 t4s 0 {t4*vdd}
Vt3 t3s 0 {t3*vdd}
Vt2 t2s 0 {t2*vdd}
Vt1 t1s 0 {t1*vdd}
Vt0 t0s 0 {t0*vdd}
Vf5 f5s 0 {f5*vdd}
Vf4 f4s 0 {f4*vdd}
Vf3 f3s 0 {f3*vdd}
Vf2 f2s 0 {f2*vdd}
Vf1 f1s 0 {f1*vdd}
Vf0 f0s 0 {f0*vdd}
Rt7 t7s trim7 1k
Rt6 t6s trim6 1k
Rt5 t5s trim5 1k
Rt4 t4s trim4 1k
Rt3 t3s trim3 1k
Rt2 t2s trim2 1k
Rt1 t1s trim1 1k
Rt0 t0s trim0 1k
Rf5 f5s fine5 1k
Rf4 f4s fine4 1k
Rf3 f3s fine3 1k
Rf2 f2s fine2 1k
Rf1 f1s fine1 1k
Rf0 f0s fine0 1k

* width code, gear and run
Vc2 c2s 0 {c2*vdd}
Vc1 c1s 0 {c1*vdd}
Vc0 c0s 0 {c0*vdd}
Rc2 c2s code2 1k
Rc1 c1s code1 1k
Rc0 c0s code0 1k
Vgear gears 0 0
Rgear gears gear 1k
Vrun runs 0 PULSE(0 {vdd} {trun} 100p 100p 10u 20u)
Rrun runs run 200

* Reference and feedback in phase, as in lock, so the main detector gives
* UP and DN pulses of its own reset width every reference cycle.
Vref refs 0 PULSE(0 {vdd} {tref0} {edge} {edge} {period/2-edge} {period})
Rref refs ref 200
Vfb fbs 0 PULSE(0 {vdd} {tref0} {edge} {edge} {period/2-edge} {period})
Rfb fbs fb 200
Vrst rsts 0 PWL(0 {vdd} 1n {vdd} {1n+edge} 0)
Rrst rsts rst 1k

* main detector and pulse generator, as in the top
Xpfd vdd_pgen 0 ref fb rst ib_pfd up dn upb dnb lead wide pfd
Clead lead 0 5f
Cwide wide 0 5f
Xpgen vdd_pgen 0 up dn code2 code1 code0 ib_pgen su sd sub sdb pulse_gen

* ring under test
Xring vdd_ring 0 ib_ring trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 su sd gear gear run out int_ring
Clogic out 0 10f

* line on the same legs, PFD2 input as its load
Xline vdd_line 0 ib_line trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 su sd out delayed vcdl
XNpfd pfd_in delayed 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPpfd pfd_in delayed vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cpfd delayed 0 3f

.csparam trun={trun} tref0={tref0} period={period} skip={skip} cycles={cycles} vdd={vdd}

.options method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run

* ring frequency with the steering pulses on
let t_start = -1
let t_end = -1
meas tran t_start when v(out)=0.6 rise=$&skip
let edge_end = skip + cycles
meas tran t_end when v(out)=0.6 rise=$&edge_end
if t_start < 0 or t_end < 0
  echo measure_failed = 1
  quit 1
end
let f_hz = cycles/(t_end - t_start)
let f_mhz = f_hz/1e6
print f_mhz

* steering pulse widths at the last reference edge of the window
let tlast = tref0 + floor((t_end - tref0)/period - 1)*period
let su_rise = -1
let su_fall = -1
let sd_rise = -1
let sd_fall = -1
let up_rise = -1
let up_fall = -1
meas tran up_rise when v(up)=0.6 rise=1 td=$&tlast
meas tran up_fall when v(up)=0.6 fall=1 td=$&tlast
meas tran su_rise when v(su)=0.6 rise=1 td=$&tlast
meas tran su_fall when v(su)=0.6 fall=1 td=$&tlast
meas tran sd_rise when v(sd)=0.6 rise=1 td=$&tlast
meas tran sd_fall when v(sd)=0.6 fall=1 td=$&tlast
if up_rise < 0 or up_fall < up_rise or su_rise < 0 or su_fall < su_rise or sd_rise < 0 or sd_fall < sd_rise
  echo measure_failed = 1
  quit 1
end
let up_ps = (up_fall - up_rise)*1e12
let su_ns = (su_fall - su_rise)*1e9
let sd_ns = (sd_fall - sd_rise)*1e9
print up_ps su_ns sd_ns

* start of the steering pulses in the ring's cycle, from its rising edge
let cycles_in = (su_rise - t_start)*f_hz
let su_place = cycles_in - floor(cycles_in)
print su_place

* supply currents over the same cycles
let i_ring = -1
let i_pgen = -1
meas tran i_ring avg i(vring) from=$&t_start to=$&t_end
meas tran i_pgen avg i(vpgen) from=$&t_start to=$&t_end
let i_ring_ua = -i_ring*1e6
let i_pgen_ua = -i_pgen*1e6
print i_ring_ua i_pgen_ua

quit 0
.endc
.end
