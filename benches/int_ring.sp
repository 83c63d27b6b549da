* int_ring testbench: frequency, first edge after run, supply current, steering held by hold
.include corner.spice
.include cells.spice

.param trim=128 fine=32
.param steps=400 period=20n
.param skip=3 cycles=40
* expected ring period and margin, which set the run length
.param expect=20n slack=1.5
.param trun=5n
* The steering shares are measured by the vcdl bench, through the pulse
* generator with both legs loaded. With hold_check=1 the run goes on for 21
* periods, in which su and sd pulses come with hold high and gear on, and then
* plain, the first 0.3 ns after hold falls. Every switching of hold and gear
* has a window of its own, because gear alone kicks nb.
.param hold_check=0 w_steer=5n edge=100p

.param tstep={period/steps}
.param t_check={trun+(skip+cycles+1)*expect*slack}
.param tstop={t_check+21*expect*hold_check}

* hold, gear and pulses, all in the extra periods and three periods apart
.param t_hold_on={t_check+0.5*expect} t_gear_on={t_check+3.5*expect}
.param t_su_held={t_check+6.5*expect} t_sd_held={t_check+9.5*expect}
.param t_gear_off={t_check+12.5*expect} t_hold_off={t_check+15.5*expect-0.3n}
.param t_su_free={t_check+15.5*expect} t_sd_free={t_check+18.5*expect}
.param a_check={hold_check*vdd}

* supplies
Vring vdd_ring 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vbias vdd_bias 0 {vdd}

* bias block, spare sinks held at a diode level
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd_bias 0 en ib ib_vcdl ib_v2i ib_pgen ib_buf ib_pfd bias
Vspare spare 0 0.6
Rsp1 ib_vcdl spare 1k
Rsp2 ib_v2i spare 1k
Rsp3 ib_pgen spare 1k
Rsp4 ib_buf spare 1k

* trim codes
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

* run, steering, gear and hold
Vrun runs 0 PULSE(0 {vdd} {trun} 100p 100p 10u 20u)
Rrun runs run 200
Vsu sus 0 PWL(0 0 {t_su_held} 0 {t_su_held+edge} {a_check} {t_su_held+w_steer} {a_check} {t_su_held+w_steer+edge} 0
+ {t_su_free} 0 {t_su_free+edge} {a_check} {t_su_free+w_steer} {a_check} {t_su_free+w_steer+edge} 0)
Rsu sus su 200
Vsd sds 0 PWL(0 0 {t_sd_held} 0 {t_sd_held+edge} {a_check} {t_sd_held+w_steer} {a_check} {t_sd_held+w_steer+edge} 0
+ {t_sd_free} 0 {t_sd_free+edge} {a_check} {t_sd_free+w_steer} {a_check} {t_sd_free+w_steer+edge} 0)
Rsd sds sd 200
Vhold holds 0 PWL(0 0 {t_hold_on} 0 {t_hold_on+edge} {a_check} {t_hold_off} {a_check} {t_hold_off+edge} 0)
Rhold holds hold 1k
Vgear gears 0 PWL(0 0 {t_gear_on} 0 {t_gear_on+edge} {a_check} {t_gear_off} {a_check} {t_gear_off+edge} 0)
Rgear gears gear 1k

* ring under test
Xring vdd_ring 0 ib trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 su sd gear hold run out int_ring

* loads: vcdl first stage inverter and 10 fF of logic
XNload dload out 0 0 sg13_lv_nmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPload dload out vdd_logic vdd_logic sg13_lv_pmos w=6u l=0.26u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Cdload dload 0 300f
Clogic out 0 10f

.csparam trun={trun} period={period} skip={skip} cycles={cycles} vdd={vdd}
.csparam hold_check={hold_check} w_steer={w_steer}
.csparam t_su_held={t_su_held} t_sd_held={t_sd_held} t_su_free={t_su_free} t_sd_free={t_sd_free}
.csparam t_hold_on={t_hold_on} t_gear_on={t_gear_on} t_gear_off={t_gear_off}

.options method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run

* free-running frequency
let t_start = -1
let t_end = -1
let t_first = -1
meas tran t_first when v(out)=0.6 rise=1
meas tran t_start when v(out)=0.6 rise=$&skip
let edge_end = skip + cycles
meas tran t_end when v(out)=0.6 rise=$&edge_end
if t_start < 0 or t_end < 0 or t_first < 0
  echo measure_failed = 1
  quit 1
end
let f_hz = cycles/(t_end - t_start)
let f_mhz = f_hz/1e6
print f_mhz
let first_edge_ns = (t_first - trun)*1e9
let first_edge_err_ns = (t_first - trun - 0.5/f_hz)*1e9
print first_edge_ns first_edge_err_ns

* supply current over the same cycles
let i_avg = -1
meas tran i_avg avg i(vring) from=$&t_start to=$&t_end
let i_ring_ua = -i_avg*1e6
let p_ring_uw = -i_avg*vdd*1e6
print i_ring_ua p_ring_uw

* phase moved by each event: two periods that hold it, less two free periods
if hold_check > 0
  let t_period = 1/f_hz
  let shift = vector(7)
  let at = vector(7)
  let at[0] = t_su_held
  let at[1] = t_sd_held
  let at[2] = t_su_free
  let at[3] = t_sd_free
  let at[4] = t_hold_on
  let at[5] = t_gear_on
  let at[6] = t_gear_off
  let j = 0
  while j < 7
    let from = at[j] - t_period
    let t_a = -1
    let t_b = -1
    meas tran t_a when v(out)=0.6 rise=1 td=$&from
    meas tran t_b when v(out)=0.6 rise=3 td=$&from
    if t_a < 0 or t_b < 0
      echo measure_failed = 1
      quit 1
    end
    let shift[j] = (t_b - t_a - 2*t_period)*1e12
    let j = j + 1
  end
  let held_su_ps = shift[0]
  let held_sd_ps = shift[1]
  let free_su_ps = shift[2]
  let free_sd_ps = shift[3]
  let r_i_free_su = -free_su_ps*1e-12/w_steer
  let r_i_free_sd = free_sd_ps*1e-12/w_steer
  let hold_on_ps = shift[4]
  let gear_on_ps = shift[5]
  let gear_off_ps = shift[6]
  print held_su_ps held_sd_ps free_su_ps free_sd_ps r_i_free_su r_i_free_sd
  print hold_on_ps gear_on_ps gear_off_ps
end

quit 0
.endc
.end
