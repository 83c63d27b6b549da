* vcdl testbench: line delay over ring period, steering share
.include corner.spice
.include cells.spice

.param trim=128 fine=32
.param steps=400 period=20n expect=20n
.param trun=5n
* steering pulse, placed half a period after its edge enters the line
.param pulse_width=2n min_width=0.2n

.param tstep={period/steps}
* ring rising edges used: 4 plain, 6 with su, 8 with sd, 10 with both
.param t_su={trun+(6-0.5)*expect+expect/2}
.param t_sd={trun+(8-0.5)*expect+expect/2}
.param t_both={trun+(10-0.5)*expect+expect/2}
.param tstop={trun+14*expect}

* supplies
Vring vdd_ring 0 {vdd}
Vline vdd_line 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vbias vdd_bias 0 {vdd}

* bias block, spare sinks held at a diode level
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd_bias 0 en ib_ring ib_line ib_v2i ib_pgen ib_buf bias
Vspare spare 0 0.6
Rsp1 ib_v2i spare 1k
Rsp2 ib_pgen spare 1k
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

* run and steering pulses
Vrun runs 0 PULSE(0 {vdd} {trun} 100p 100p 10u 20u)
Rrun runs run 200
Vsu sus 0 PWL(0 0 {t_su} 0 {t_su+100p} {vdd} {t_su+pulse_width} {vdd} {t_su+pulse_width+100p} 0
+ {t_both} 0 {t_both+100p} {vdd} {t_both+min_width} {vdd} {t_both+min_width+100p} 0)
Rsu sus su 200
Vsd sds 0 PWL(0 0 {t_sd} 0 {t_sd+100p} {vdd} {t_sd+pulse_width} {vdd} {t_sd+pulse_width+100p} 0
+ {t_both} 0 {t_both+100p} {vdd} {t_both+min_width} {vdd} {t_both+min_width+100p} 0)
Rsd sds sd 200
Vquiet quiets 0 0
Rquiet quiets quiet 1k
Rgear quiets gear 1k

* ring as the source, steering held off
Xring vdd_ring 0 ib_ring trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 quiet quiet gear run ring_out int_ring
Clogic ring_out 0 10f

* line under test, PFD2 input stand-in
Xline vdd_line 0 ib_line trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 su sd ring_out out vcdl
Cpfd out 0 5f

.csparam trun={trun} expect={expect} pulse_width={pulse_width} min_width={min_width} vdd={vdd}

.options method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run

* ring period over edges 3 to 11
let t3 = -1
let t11 = -1
meas tran t3 when v(ring_out)=0.6 rise=3
meas tran t11 when v(ring_out)=0.6 rise=11
if t3 < 0 or t11 < 0
  echo measure_failed = 1
  quit 1
end
let t_ring = (t11 - t3)/8

* line delay of edges 4, 6, 8 and 10
let d4 = -1
let d6 = -1
let d8 = -1
let d10 = -1
foreach k 4 6 8 10
  let tin = -1
  let tout = -1
  meas tran tin when v(ring_out)=0.6 rise=$k
  let tfrom = tin + 0.5*t_ring
  meas tran tout when v(out)=0.6 rise=1 td=$&tfrom
  if tin < 0 or tout < 0
    echo measure_failed = 1
    quit 1
  end
  let d$k = tout - tin
end

let f_mhz = 1e-6/t_ring
let d_ns = d4*1e9
let d_over_t = d4/t_ring
let r_d_su = (d4 - d6)/pulse_width
let r_d_sd = (d8 - d4)/pulse_width
let r_d = (r_d_su + r_d_sd)/2
let both_shift_ps = (d4 - d10)*1e12
print f_mhz d_ns d_over_t r_d_su r_d_sd r_d both_shift_ps

* line supply current over the same edges
let i_avg = -1
meas tran i_avg avg i(vline) from=$&t3 to=$&t11
let p_line_uw = -i_avg*vdd*1e6
print p_line_uw
quit 0
.endc
.end
