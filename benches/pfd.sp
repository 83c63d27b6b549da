pfd testbench: reset width, dead zone, wide thresholds and the reference buffer
.include corner.spice
.include cells.spice

* dt > 0 puts the fb edge after the ref edge (UP pulse)
.param tref=20n
.param edge=100p
.param t0=5n
.param rsrc=200

* The wide sweeps add dstep to the phase error every cycle, from dstart.
.param ncycles=12
.param dstart1=100p dstep1=40p
.param dstart2=4.0n dstep2=250p
.param tstop={t0+ncycles*tref}

* supplies, the bias on its own
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vdd_bias 0 {vdd}

* bias block, only the detectors' line in use
Xbias vdd_bias vss en ib_iring ib_vcdl ib_v2i ib_pgen ib_buf vbp bias
Ren vdd_bias en 1k
Rsp1 ib_iring vdd_bias 1k
Rsp2 ib_vcdl vdd_bias 1k
Rsp3 ib_v2i vdd_bias 1k
Rsp4 ib_pgen vdd_bias 1k
Rsp5 ib_buf vdd_bias 1k

* reset released after 1 ns
Vrst rst_src 0 PWL(0 {vdd} 0.9n {vdd} 1n 0)
Rrst rst_src rst 1k

* one reference for every detector, each on its own 200 ohm
Vref ref_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {tref/2-edge} {tref})
.subckt clocks ref_src fb_src ref fb
Rref ref_src ref {rsrc}
Rfb fb_src fb {rsrc}
.ends clocks

* main detector into the pulse generator at five phase errors
.subckt main_case vdd vss ref_src rst vbp up dn lead wide dt=0
Vfb fb_src 0 PULSE(0 {vdd} {t0+dt} {edge} {edge} {tref/2-edge} {tref})
Xclk ref_src fb_src ref fb clocks
Xpfd vdd vss ref fb rst vbp up dn upb dnb lead wide pfd
Clead lead 0 5f
Cwide wide 0 5f
Xgen vdd vss up dn vdd vss vdd ib su sd sub sdb pulse_gen
Ibias ib 0 10u
Csu su 0 40f
Csd sd 0 40f
Csub sub 0 40f
Csdb sdb 0 40f
.ends main_case
Xlate vdd vss ref_src rst vbp up_late dn_late lead_late wide_late main_case dt=1n
Xearly vdd vss ref_src rst vbp up_early dn_early lead_early wide_early main_case dt=-1n
Xzero vdd vss ref_src rst vbp up_zero dn_zero lead_zero wide_zero main_case dt=0
Xdzp vdd vss ref_src rst vbp up_dzp dn_dzp lead_dzp wide_dzp main_case dt=50p
Xdzm vdd vss ref_src rst vbp up_dzm dn_dzm lead_dzm wide_dzm main_case dt=-50p

* second detector into the ripple filters and v2i gates
.subckt second_case vdd vss ref_src rst vbp up dn dt=0
Vfb fb_src 0 PULSE(0 {vdd} {t0+dt} {edge} {edge} {tref/2-edge} {tref})
Xclk ref_src fb_src ref fb clocks
Xpfd vdd vss ref fb rst vbp up dn upb dnb lead wide pfd wide_ns=5
Clead lead 0 5f
Cwide wide 0 5f
Xfilter_up vdd vss up fup ripple_filter
Xfilter_dn vdd vss dn fdn ripple_filter
Xgate_up vss fup vss vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xgate_dn vss fdn vss vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends second_case
Xlate2 vdd vss ref_src rst vbp up2_late dn2_late second_case dt=1n
Xearly2 vdd vss ref_src rst vbp up2_early dn2_early second_case dt=-1n

* wide sweeps, fb later by dstep every cycle
Vfbw1 fbw1_src 0 PULSE(0 {vdd} {t0+dstart1} {edge} {edge} {tref/2-edge} {tref+dstep1})
Xclkw1 ref_src fbw1_src refw1 fbw1 clocks
Xwide1 vdd vss refw1 fbw1 rst vbp upw1 dnw1 upbw1 dnbw1 leadw1 widew1 pfd
Cupw1 upw1 0 10f
Cdnw1 dnw1 0 10f
Cleadw1 leadw1 0 5f
Cwidew1 widew1 0 5f
Vfbw2 fbw2_src 0 PULSE(0 {vdd} {t0+dstart2} {edge} {edge} {tref/2-edge} {tref+dstep2})
Xclkw2 ref_src fbw2_src refw2 fbw2 clocks
Xwide2 vdd vss refw2 fbw2 rst vbp upw2 dnw2 upbw2 dnbw2 leadw2 widew2 pfd wide_ns=5
Cupw2 upw2 0 10f
Cdnw2 dnw2 0 10f
Cleadw2 leadw2 0 5f
Cwidew2 widew2 0 5f

* reference buffer, outputs loaded by the PFD input inverters
Vbuf buf_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {tref/2-edge} {tref})
Rbuf buf_src buf_in 200
Xbuf vdd vss buf_in ref_p ref_n ref_buffer
Xload_p1 ref_p_b ref_p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xload_n1 ref_p_b ref_p vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xload_p2 ref_p_d ref_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xload_n2 ref_p_d ref_p vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xload_p3 ref_n_b ref_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xload_n3 ref_n_b ref_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xload_p4 ref_n_d ref_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xload_n4 ref_n_d ref_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Cload_p ref_p_b 0 3f
Cload_n ref_n_b 0 3f

.csparam vhalf={vdd/2}
.csparam t0={t0}
.csparam tref={tref}
.csparam ncycles={ncycles}
.csparam tstop={tstop}
.csparam dstart1={dstart1}
.csparam dstep1={dstep1}
.csparam dstart2={dstart2}
.csparam dstep2={dstep2}

.save v(ref_p) v(ref_n) v(buf_src) v(vbp) i(Vbias)
+ v(up_late) v(dn_late) v(up_early) v(dn_early) v(up_zero) v(dn_zero)
+ v(up_dzp) v(dn_dzp) v(up_dzm) v(dn_dzm) v(lead_late) v(lead_early) v(wide_late) v(wide_early)
+ v(up2_late) v(dn2_late) v(up2_early) v(dn2_early)
+ v(upw1) v(widew1) v(upw2) v(widew2)

* The PSP models add no gmin, so a 1 Tohm shunt on every node guards the
* operating point at cold corners.
.options method=trap rshunt=1e12
.control
set num_threads=1
tran 10p $&tstop 0 25p
let ok = 1

* reference buffer, second cycle
let buf_rise = -1
let buf_fall = -1
meas tran buf_rise trig v(buf_src) val=$&vhalf rise=1 td=24n targ v(ref_p) val=$&vhalf rise=1 td=24n
meas tran buf_fall trig v(buf_src) val=$&vhalf fall=1 td=14n targ v(ref_n) val=$&vhalf rise=1 td=14n
if buf_rise < 0 or buf_fall < 0
  let ok = 0
end
let ref_p_ps = 1e12*buf_rise
let ref_n_ps = 1e12*buf_fall
let ref_skew_ps = ref_n_ps-ref_p_ps

* pulse widths in the second cycle, ref edge at 25 ns
let width = vector(12)
let k = 0
foreach node up_late dn_late up_early dn_early up_zero dn_zero up_dzp dn_dzp up_dzm dn_dzm dn2_late up2_early
  let w = -1
  meas tran w trig v($node) val=$&vhalf rise=1 td=21n targ v($node) val=$&vhalf fall=1 td=21n
  if w < 0
    let ok = 0
  end
  let width[k] = w*1e12
  let k = k + 1
end

* reset width, the narrow pulse at +1 and -1 ns and both pulses at 0
let narrow = vector(4)
let narrow[0] = width[1]
let narrow[1] = width[2]
let narrow[2] = width[4]
let narrow[3] = width[5]
let reset_ps = vecmin(narrow)
let reset_max_ps = vecmax(narrow)
let narrow2 = vector(2)
let narrow2[0] = width[10]
let narrow2[1] = width[11]
let reset2_ps = vecmin(narrow2)
let reset2_max_ps = vecmax(narrow2)
let up_ns = width[0]*1e-3
let dn_ns = width[3]*1e-3

* dead zone, UP minus DN must follow 50 ps of either sign
let dz_plus_ps = width[6] - width[7]
let dz_minus_ps = width[9] - width[8]
let dead_zone = 1
if dz_plus_ps > 25 and dz_minus_ps > 25 and reset_ps > 100
  let dead_zone = 0
end

* lead and wide at +1 and -1 ns
let lead1 = -1
let lead2 = -1
let wide1 = -1
let wide2 = -1
meas tran lead1 find v(lead_late) at=40n
meas tran lead2 find v(lead_early) at=40n
meas tran wide1 find v(wide_late) at=40n
meas tran wide2 find v(wide_early) at=40n
if lead1 < -0.5 or lead2 < -0.5 or wide1 < -0.5 or wide2 < -0.5
  let ok = 0
end
let lead_right = (lead1 lt vhalf) and (lead2 gt vhalf)
let wide_set = (wide1 gt vhalf) and (wide2 gt vhalf)

* wide thresholds as UP pulse widths, between the last cycle left clear and
* the first one set
let sweep = 1
while sweep <= 2
  let first = -1
  let below = -1
  let above = -1
  let k = 0
  while k < ncycles
    let ts = t0 + k*tref - 1n
    let tsample = t0 + (k + 0.9)*tref
    let w = -1
    let h = -1
    if sweep = 1
      meas tran w trig v(upw1) val=$&vhalf rise=1 td=$&ts targ v(upw1) val=$&vhalf fall=1 td=$&ts
      meas tran h find v(widew1) at=$&tsample
    else
      meas tran w trig v(upw2) val=$&vhalf rise=1 td=$&ts targ v(upw2) val=$&vhalf fall=1 td=$&ts
      meas tran h find v(widew2) at=$&tsample
    end
    if w < 0 or h < -0.5
      let ok = 0
    end
    if h gt vhalf
      if first < 0
        let first = k
        let above = w
      end
    else
      if first >= 0
        let ok = 0
      end
      let below = w
    end
    let k = k + 1
  end
  if first < 1
    let ok = 0
  end
  let thr = (below + above)/2*1e9
  if sweep = 1
    let wide_main_ns = thr
  else
    let wide_pfd2_ns = thr
  end
  let sweep = sweep + 1
end

let ibias = -1
meas tran ibias avg i(Vbias) from=21n to=41n
let bias_ua = -ibias*1e6

print ref_p_ps ref_n_ps ref_skew_ps
print up_ns dn_ns reset_ps reset_max_ps reset2_ps reset2_max_ps
print dz_plus_ps dz_minus_ps dead_zone lead_right wide_set
print wide_main_ns wide_pfd2_ns bias_ua
print ok
.endc
.end
