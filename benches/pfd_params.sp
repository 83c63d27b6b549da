pfd parameters of the loop model: reference buffer delays, reset width, PFD2 wide threshold
.include corner.spice
.include cells.spice

.param tref=20n
.param edge=100p
.param t0=5n
.param rsrc=200

* PFD2's wide sweep adds dstep to its phase error every cycle, from dstart
.param ncycles=9
.param dstart=4.2n dstep=300p

* The main detector and the buffer are read in the second cycle, and the
* sweep needs every cycle without them, so the two can run as decks of their
* own (detector=0 or sweep=0). The detector run keeps PFD2 as the second load
* on the detectors' bias line.
.param detector=1 sweep=1
.param tstop={t0+(sweep > 0.5 ? ncycles : 2)*tref}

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

Vref ref_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {tref/2-edge} {tref})

.if (detector > 0.5)

* main detector 1 ns late into the pulse generator: dn is the reset pulse
Vfb fb_src 0 PULSE(0 {vdd} {t0+1n} {edge} {edge} {tref/2-edge} {tref})
Rref ref_src ref {rsrc}
Rfb fb_src fb {rsrc}
Xpfd vdd vss ref fb rst vbp up dn upb dnb lead wide pfd
Clead lead 0 5f
Cwide wide 0 5f
Xgen vdd vss up dn vdd vss vdd ib su sd sub sdb pulse_gen
Ibias ib 0 10u
Csu su 0 40f
Csd sd 0 40f
Csub sub 0 40f
Csdb sdb 0 40f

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
.save v(ref_p) v(ref_n) v(buf_src) v(up) v(dn)

.endif

* PFD2, into the ripple filters in the sweep, fb later by dstep every cycle
Vfbw fbw_src 0 PULSE(0 {vdd} {t0+dstart} {edge} {edge} {tref/2-edge} {tref+dstep})
Rrefw ref_src refw {rsrc}
Rfbw fbw_src fbw {rsrc}
Xwide2 vdd vss refw fbw rst vbp upw dnw upbw dnbw leadw widew pfd wide_ns=5
Cleadw leadw 0 5f
Cwidew widew 0 5f

.if (sweep > 0.5)

Xfilter_up vdd vss upw fup ripple_filter
Xfilter_dn vdd vss dnw fdn ripple_filter
Xgate_up vss fup vss vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xgate_dn vss fdn vss vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
.save v(upw) v(widew)

.endif

.csparam vhalf={vdd/2}
.csparam t0={t0}
.csparam tref={tref}
.csparam ncycles={ncycles}
.csparam tstop={tstop}
.csparam detector={detector} sweep={sweep}

* The PSP models add no gmin, so a 1 Tohm shunt on every node guards the
* operating point at cold corners.
.options method=trap rshunt=1e12
.control
set num_threads=1
tran 10p $&tstop 0 25p
let ok = 1

* reference buffer, second cycle
if detector > 0.5
  let buf_rise = -1
  let buf_fall = -1
  meas tran buf_rise trig v(buf_src) val=$&vhalf rise=1 td=24n targ v(ref_p) val=$&vhalf rise=1 td=24n
  meas tran buf_fall trig v(buf_src) val=$&vhalf fall=1 td=14n targ v(ref_n) val=$&vhalf rise=1 td=14n
  if buf_rise < 0 or buf_fall < 0
    let ok = 0
  end
  let ref_p_ps = 1e12*buf_rise
  let ref_n_ps = 1e12*buf_fall

* reset width, the dn pulse of the second cycle
  let w = -1
  meas tran w trig v(dn) val=$&vhalf rise=1 td=21n targ v(dn) val=$&vhalf fall=1 td=21n
  if w < 0
    let ok = 0
  end
  let reset_ps = w*1e12
  print ref_p_ps ref_n_ps reset_ps
end

* PFD2's wide threshold as an UP pulse width, between the last cycle left
* clear and the first one set
if sweep > 0.5
  let first = -1
  let below = -1
  let above = -1
  let k = 0
  while k < ncycles
    let ts = t0 + k*tref - 1n
    let tsample = t0 + (k + 0.9)*tref
    let w = -1
    let h = -1
    meas tran w trig v(upw) val=$&vhalf rise=1 td=$&ts targ v(upw) val=$&vhalf fall=1 td=$&ts
    meas tran h find v(widew) at=$&tsample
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
  let wide_pfd2_ns = (below + above)/2*1e9
  print wide_pfd2_ns
end

print ok
.endc
.end
