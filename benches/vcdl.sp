* vcdl testbench: line delay over ring period, steering shares through the pulse generator
.include corner.spice
.include cells.spice

.param trim=128 fine=32
.param steps=400 expect=20n
.param trun=5n
.param code=0 gear=0 hold=0
* Detector pulses as in lock: both end together, the leading one is longer by
* the phase error. The reset-width pair alone is the reference. The generator
* amplifies the error by k_s, so at code 0 the net steering pulses are about
* 1 ns and 4.7 ns, and the long pair's leading output ends about 0.4 ns inside
* the generator's window at tt. A 5 ns net would need the lead output within
* the last 0.2 ns of the window. The long-short difference spans about two stage
* delays, which averages over where the edge sits.
.param w_min=0.2n e_short=0.26n e_long=1.2n
* Each steering pair starts with the leading detector pulse and is centred on
* the middle of its edge's transit. With in_lock=1 each pair starts instead half
* a period after its edge entered, where the reference's rising edge falls in
* lock. Gain and offset are the generator's tt figures, used only for placing.
.param pgen_delay=0.17n in_lock=0
* The generator's ramps rest at an arbitrary level after power-up, and its first
* few short outputs came out up to 0.4 ns short. A 1 ns pair and a reset-width
* pair before the measured edges set the rest level.
.param warm_long=20n warm_short=40n
.param k_s={code<0.5?3.87:code<1.5?4.34:code<2.5?4.86:code<3.5?5.45:code<4.5?6.14:code<5.5?6.95:code<6.5?7.86:8.82}
.param pgen_offset={0.343n+0.036n*code}
.param edge=100p

.param tstep={expect/steps}
.param c2={floor(code/4)} c1={floor(code/2)-2*floor(code/4)} c0={code-2*floor(code/2)}

* ring edges whose transit carries a pair: reference, up short, up long, dn short, dn long
.param e_ref=6 e_us=9 e_ul=12 e_ds=15 e_dl=18
.param tstop={trun+(e_dl+4)*expect}
* leading edge of each pair's detector pulses
.param s_ref={trun+e_ref*expect-(1-in_lock)*(k_s*w_min+pgen_offset)/2-pgen_delay}
.param s_us={trun+e_us*expect-(1-in_lock)*(k_s*(w_min+e_short)+pgen_offset)/2-pgen_delay}
.param s_ul={trun+e_ul*expect-(1-in_lock)*(k_s*(w_min+e_long)+pgen_offset)/2-pgen_delay}
.param s_ds={trun+e_ds*expect-(1-in_lock)*(k_s*(w_min+e_short)+pgen_offset)/2-pgen_delay}
.param s_dl={trun+e_dl*expect-(1-in_lock)*(k_s*(w_min+e_long)+pgen_offset)/2-pgen_delay}
* common end of each pair
.param q_ref={s_ref+w_min} q_us={s_us+w_min+e_short} q_ul={s_ul+w_min+e_long}
.param q_ds={s_ds+w_min+e_short} q_dl={s_dl+w_min+e_long}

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

* width code and gear
Vc2 c2s 0 {c2*vdd}
Vc1 c1s 0 {c1*vdd}
Vc0 c0s 0 {c0*vdd}
Rc2 c2s code2 1k
Rc1 c1s code1 1k
Rc0 c0s code0 1k
Vgear gears 0 {gear*vdd}
Rgear gears gear 1k
Vhold holds 0 {hold*vdd}
Rhold holds hold 1k

* run and detector pulses
Vrun runs 0 PULSE(0 {vdd} {trun} 100p 100p 10u 20u)
Rrun runs run 200
Vup ups 0 PWL(0 0
+ {warm_long} 0 {warm_long+edge} {vdd} {warm_long+1n} {vdd} {warm_long+1n+edge} 0
+ {warm_short} 0 {warm_short+edge} {vdd} {warm_short+w_min} {vdd} {warm_short+w_min+edge} 0
+ {q_ref-w_min-edge} 0 {q_ref-w_min} {vdd} {q_ref-edge} {vdd} {q_ref} 0
+ {q_us-w_min-e_short-edge} 0 {q_us-w_min-e_short} {vdd} {q_us-edge} {vdd} {q_us} 0
+ {q_ul-w_min-e_long-edge} 0 {q_ul-w_min-e_long} {vdd} {q_ul-edge} {vdd} {q_ul} 0
+ {q_ds-w_min-edge} 0 {q_ds-w_min} {vdd} {q_ds-edge} {vdd} {q_ds} 0
+ {q_dl-w_min-edge} 0 {q_dl-w_min} {vdd} {q_dl-edge} {vdd} {q_dl} 0)
Rup ups up 200
Vdn dns 0 PWL(0 0
+ {warm_long} 0 {warm_long+edge} {vdd} {warm_long+1n} {vdd} {warm_long+1n+edge} 0
+ {warm_short} 0 {warm_short+edge} {vdd} {warm_short+w_min} {vdd} {warm_short+w_min+edge} 0
+ {q_ref-w_min-edge} 0 {q_ref-w_min} {vdd} {q_ref-edge} {vdd} {q_ref} 0
+ {q_us-w_min-edge} 0 {q_us-w_min} {vdd} {q_us-edge} {vdd} {q_us} 0
+ {q_ul-w_min-edge} 0 {q_ul-w_min} {vdd} {q_ul-edge} {vdd} {q_ul} 0
+ {q_ds-w_min-e_short-edge} 0 {q_ds-w_min-e_short} {vdd} {q_ds-edge} {vdd} {q_ds} 0
+ {q_dl-w_min-e_long-edge} 0 {q_dl-w_min-e_long} {vdd} {q_dl-edge} {vdd} {q_dl} 0)
Rdn dns dn 200

* pulse generator driving both steering legs, as in the top
Xpgen vdd_pgen 0 up dn code2 code1 code0 ib_pgen su sd sub sdb pulse_gen

* ring
Xring vdd_ring 0 ib_ring trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 su sd gear hold run ring_out int_ring
Clogic ring_out 0 10f

* line under test, PFD2 input as its load
Xline vdd_line 0 ib_line trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 su sd ring_out out vcdl
XNpfd pfd_in out 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPpfd pfd_in out vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cpfd out 0 3f

.csparam trun={trun} expect={expect} vdd={vdd} code={code} k_s={k_s}
.csparam e_ref={e_ref} e_us={e_us} e_ul={e_ul} e_ds={e_ds} e_dl={e_dl}
.csparam s_ref={s_ref} s_us={s_us} s_ul={s_ul} s_ds={s_ds} s_dl={s_dl} e_short={e_short} e_long={e_long}

* The PSP models add no gmin, and with wide steering legs the operating point
* failed at fast. A shunt of 1e15 ohm on every node lets it converge. The lock
* deck's 1e12 moved this ring by 230 ppm and r_I by 3 %.
.options method=trap rshunt=1e15
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run

* ring rising edges from 3 to the last span's end
let edges = vector(22)
let last = e_dl + 3
let k = 3
while k <= last
  let t_edge = -1
  meas tran t_edge when v(ring_out)=0.6 rise=$&k
  if t_edge < 0
    echo measure_failed = 1
    quit 1
  end
  let edges[k] = t_edge
  let k = k + 1
end
let t_ring = (edges[6] - edges[3])/3

* line delay of an edge, and the width and place of its leading steering pulse
let delay = vector(22)
let width = vector(22)
let lag = vector(22)
let pulse_at = vector(22)
let pulse_at[e_ref] = s_ref
let pulse_at[e_us] = s_us
let pulse_at[e_ul] = s_ul
let pulse_at[e_ds] = s_ds
let pulse_at[e_dl] = s_dl
foreach k 5 $&e_ref $&e_us $&e_ul $&e_ds $&e_dl
  let tin = edges[$k]
  let tfrom = tin + 0.5*t_ring
  let tout = -1
  meas tran tout when v(out)=0.6 rise=1 td=$&tfrom
  if tout < 0
    echo measure_failed = 1
    quit 1
  end
  let delay[$k] = tout - tin
  if $k > 5
    let tpulse = pulse_at[$k] - 0.5n
    let s_rise = -1
    let s_fall = -1
    if $k = e_ds or $k = e_dl
      meas tran s_rise when v(sd)=0.6 rise=1 td=$&tpulse
      meas tran s_fall when v(sd)=0.6 fall=1 td=$&tpulse
    else
      meas tran s_rise when v(su)=0.6 rise=1 td=$&tpulse
      meas tran s_fall when v(su)=0.6 fall=1 td=$&tpulse
    end
    let d_rise = -1
    let d_fall = -1
    if $k = e_ds or $k = e_dl
      meas tran d_rise when v(su)=0.6 rise=1 td=$&tpulse
      meas tran d_fall when v(su)=0.6 fall=1 td=$&tpulse
    else
      meas tran d_rise when v(sd)=0.6 rise=1 td=$&tpulse
      meas tran d_fall when v(sd)=0.6 fall=1 td=$&tpulse
    end
    if d_rise < 0 or d_fall < d_rise or d_rise > pulse_at[$k] + 2n
      echo measure_failed = 1
      quit 1
    end
    let lag[$k] = d_fall - d_rise
    if s_rise < 0 or s_fall < s_rise or s_rise > pulse_at[$k] + 2n
      echo measure_failed = 1
      quit 1
    end
    let width[$k] = s_fall - s_rise
    let place = (0.5*(s_rise + s_fall) - tin)/delay[5]
    if place < 0.3 or place > 0.7
      echo pulse_outside_transit = $k
      echo measure_failed = 1
      quit 1
    end
  end
end

* shares: shift per unit of net steering width, from the long-short difference
let step_up = width[e_ul] - lag[e_ul] - width[e_us] + lag[e_us]
let step_dn = width[e_dl] - lag[e_dl] - width[e_ds] + lag[e_ds]
let r_d_up = (delay[e_us] - delay[e_ul])/step_up
let r_d_dn = (delay[e_dl] - delay[e_ds])/step_dn
let r_d = (r_d_up + r_d_dn)/2
let span_us = edges[e_us+3] - edges[e_us]
let span_ul = edges[e_ul+3] - edges[e_ul]
let span_ds = edges[e_ds+3] - edges[e_ds]
let span_dl = edges[e_dl+3] - edges[e_dl]
let r_i_up = (span_us - span_ul)/step_up
let r_i_dn = (span_dl - span_ds)/step_dn
let r_i = (r_i_up + r_i_dn)/2
let ri_over_rd = r_i/r_d

* Shares of each pair against the reference pair, from the net width of each
* pair (lead less lag), because the lagging pulse is not exactly the reference.
let net_ref = width[e_ref] - lag[e_ref]
let net_us = width[e_us] - lag[e_us] - net_ref
let net_ul = width[e_ul] - lag[e_ul] - net_ref
let net_ds = width[e_ds] - lag[e_ds] + net_ref
let net_dl = width[e_dl] - lag[e_dl] + net_ref
let lag_ref_ns = lag[e_ref]*1e9
let lag_us_ns = lag[e_us]*1e9
let lag_ul_ns = lag[e_ul]*1e9
let lag_ds_ns = lag[e_ds]*1e9
let lag_dl_ns = lag[e_dl]*1e9
let span_ref = edges[e_ref+3] - edges[e_ref]
let r_d_up_1ns = (delay[e_ref] - delay[e_us])/net_us
let r_d_up_5ns = (delay[e_ref] - delay[e_ul])/net_ul
let r_d_dn_1ns = (delay[e_ds] - delay[e_ref])/net_ds
let r_d_dn_5ns = (delay[e_dl] - delay[e_ref])/net_dl
let r_i_up_1ns = (span_ref - span_us)/net_us
let r_i_up_5ns = (span_ref - span_ul)/net_ul
let r_i_dn_1ns = (span_ds - span_ref)/net_ds
let r_i_dn_5ns = (span_dl - span_ref)/net_dl
let net_short_ns = (net_us + net_ds)*0.5e9
let net_long_ns = (net_ul + net_dl)*0.5e9
let su_long_ns = width[e_ul]*1e9
let sd_long_ns = width[e_dl]*1e9

* pulse generator slope against its tt gain, for the record
let gain_su = step_up/(k_s*(e_long - e_short))
let gain_sd = step_dn/(k_s*(e_long - e_short))

* line delay, and what the coincident pair leaves
let f_mhz = 1e-6/t_ring
let d_ns = delay[5]*1e9
let d_over_t = delay[5]/t_ring
let both_shift_ps = (delay[5] - delay[e_ref])*1e12
print f_mhz d_ns d_over_t r_d_up r_d_dn r_d r_i_up r_i_dn r_i ri_over_rd
print gain_su gain_sd both_shift_ps
print net_short_ns net_long_ns su_long_ns sd_long_ns
print lag_ref_ns lag_us_ns lag_ul_ns lag_ds_ns lag_dl_ns
print r_d_up_1ns r_d_dn_1ns r_d_up_5ns r_d_dn_5ns
print r_i_up_1ns r_i_dn_1ns r_i_up_5ns r_i_dn_5ns

* supply currents over the plain cycles
let from = edges[3]
let to = edges[6]
let i_line = -1
let i_ring = -1
meas tran i_line avg i(vline) from=$&from to=$&to
meas tran i_ring avg i(vring) from=$&from to=$&to
let i_line_ua = -i_line*1e6
let i_ring_ua = -i_ring*1e6
let p_line_uw = -i_line*vdd*1e6
print i_line_ua i_ring_ua p_line_uw
quit 0
.endc
.end
