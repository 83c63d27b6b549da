pulse_gen testbench: output width against input width, slope and offset for one code
.include corner.spice
.include cells.spice

.param code=5
.param tref=20n
.param edge=100p
.param t0=50n
.param w1=0.1n w2=0.15n w3=0.25n w4=0.4n w5=0.6n w6=0.8n
.param w7=1.2n w8=3.5n w9=4.5n w10=7.5n w11=8n w12=2n
.param bit2={floor(code/4)}
.param bit1={floor((code-4*bit2)/2)}
.param bit0={code-4*bit2-2*bit1}
.csparam code={code}
.csparam vhalf={vdd/2}
.csparam t0={t0}
.csparam tref={tref}
.csparam tstop={t0+12*tref}

* supplies and bias sink
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias ib 0 10u

* equal trains on both inputs, one pulse per reference period after two
* warm-up pulses that settle the ramps. The 2 ns pulse comes last, after the two
* longest ones, so it shows what a long pulse leaves behind.
.subckt train out
Vwarm1 out warm PULSE(0 {vdd} {t0-2*tref} {edge} {edge} {1n-edge} 1)
Vwarm2 warm n0 PULSE(0 {vdd} {t0-tref} {edge} {edge} {1n-edge} 1)
V1 n0 n1 PULSE(0 {vdd} {t0} {edge} {edge} {w1-edge} 1)
V2 n1 n2 PULSE(0 {vdd} {t0+tref} {edge} {edge} {w2-edge} 1)
V3 n2 n3 PULSE(0 {vdd} {t0+2*tref} {edge} {edge} {w3-edge} 1)
V4 n3 n4 PULSE(0 {vdd} {t0+3*tref} {edge} {edge} {w4-edge} 1)
V5 n4 n5 PULSE(0 {vdd} {t0+4*tref} {edge} {edge} {w5-edge} 1)
V6 n5 n6 PULSE(0 {vdd} {t0+5*tref} {edge} {edge} {w6-edge} 1)
V7 n6 n7 PULSE(0 {vdd} {t0+6*tref} {edge} {edge} {w7-edge} 1)
V8 n7 n8 PULSE(0 {vdd} {t0+7*tref} {edge} {edge} {w8-edge} 1)
V9 n8 n9 PULSE(0 {vdd} {t0+8*tref} {edge} {edge} {w9-edge} 1)
V10 n9 n10 PULSE(0 {vdd} {t0+9*tref} {edge} {edge} {w10-edge} 1)
V11 n10 n11 PULSE(0 {vdd} {t0+10*tref} {edge} {edge} {w11-edge} 1)
V12 n11 0 PULSE(0 {vdd} {t0+11*tref} {edge} {edge} {w12-edge} 1)
.ends train
Xtrain_up up_src train
Rup up_src up 200
Xtrain_dn dn_src train
Rdn dn_src dn 200

* static code
Vc2 c2_src 0 {vdd*bit2}
Rc2 c2_src code2 1k
Vc1 c1_src 0 {vdd*bit1}
Rc1 c1_src code1 1k
Vc0 c0_src 0 {vdd*bit0}
Rc0 c0_src code0 1k

Xgen vdd vss up dn code2 code1 code0 ib su sd sub sdb pulse_gen

* steering legs of the integrating ring and the line at their own sizes, on
* diode-fed copies of the two bias pairs, gear low
Iring_n vdd ring_nb 100u
XNring_nb ring_nb ring_nb vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Iring_p ring_pb vss 100u
XPring_pb ring_pb ring_pb vdd vdd sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u
XPring_su ring_nb ring_pb su vdd sg13_lv_pmos w=0.73u l=1u as=0.2482p ad=0.2482p ps=2.14u pd=2.14u
XPring_sug ring_eu ring_pb su vdd sg13_lv_pmos w=0.73u l=1u as=0.2482p ad=0.2482p ps=2.14u pd=2.14u
XNring_eu ring_eu 0 ring_nb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPring_sd ring_pb ring_pb sd vdd sg13_lv_pmos w=2.3u l=1u as=0.782p ad=0.782p ps=5.28u pd=5.28u
XPring_sdg ring_ed ring_pb sd vdd sg13_lv_pmos w=2.3u l=1u as=0.782p ad=0.782p ps=5.28u pd=5.28u
XNring_ed ring_ed 0 ring_pb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Iline_n vdd line_nb 100u
XNline_nb line_nb line_nb vss vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Iline_p line_pb vss 100u
XPline_pb line_pb line_pb vdd vdd sg13_lv_pmos w=7.333u l=0.5u m=3 as=2.493p ad=2.493p ps=15.35u pd=15.35u
XPline_su line_nb line_pb su vdd sg13_lv_pmos w=6.6u l=0.5u m=2 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XNline_isdb line_sdb sd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPline_isdb line_sdb sd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNline_sd line_nb line_nb line_sdb vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Cwire_su su 0 20f
Cwire_sd sd 0 20f

.options method=trap
.control
set num_threads=1
tran 5p $&tstop

* width of every pulse, measured from its own period
let n = 12
let in_w = vector(12)
let su_w = vector(12)
let sd_w = vector(12)
let i = 0
while i < n
  let start = t0 + i*tref - 1n
  let a = -1
  let b = -1
  let c = -1
  let su_rise = -1
  let sd_rise = -1
  meas tran a trig v(up) val=$&vhalf rise=1 td=$&start targ v(up) val=$&vhalf fall=1 td=$&start
  meas tran b trig v(su) val=$&vhalf rise=1 td=$&start targ v(su) val=$&vhalf fall=1 td=$&start
  meas tran c trig v(sd) val=$&vhalf rise=1 td=$&start targ v(sd) val=$&vhalf fall=1 td=$&start
  meas tran su_rise when v(su)=$&vhalf rise=1 td=$&start
  meas tran sd_rise when v(sd)=$&vhalf rise=1 td=$&start
  if su_rise < start or su_rise > start + tref - 2n
    let b = -1
  end
  if sd_rise < start or sd_rise > start + tref - 2n
    let c = -1
  end
  let in_w[i] = a
  let su_w[i] = b
  let sd_w[i] = c
  let i = i + 1
end

* widths, offset from the ideal ratio, su minus sd
let k = (code+1)/8
let i = 0
while i < n
  let j = i + 1
  let in_ns = 1e9*in_w[i]
  let su_ns = 1e9*su_w[i]
  let sd_ns = 1e9*sd_w[i]
  let offset_ps = 1e12*(su_w[i]-k*in_w[i])
  let mismatch_ps = 1e12*(su_w[i]-sd_w[i])
  echo "in_ns_$&j = $&in_ns"
  echo "su_ns_$&j = $&su_ns"
  echo "sd_ns_$&j = $&sd_ns"
  echo "offset_ps_$&j = $&offset_ps"
  echo "mismatch_ps_$&j = $&mismatch_ps"
  let i = i + 1
end

* slope error against (code+1)/8 from the pulse pairs around 0.2, 0.5, 1, 4 and
* 7.75 ns, named by the centre in ps
let lo = vector(5)
let hi = vector(5)
let lo[0] = 1
let hi[0] = 2
let lo[1] = 3
let hi[1] = 4
let lo[2] = 5
let hi[2] = 6
let lo[3] = 7
let hi[3] = 8
let lo[4] = 9
let hi[4] = 10
let center = vector(5)
let center[0] = 200
let center[1] = 500
let center[2] = 1000
let center[3] = 4000
let center[4] = 7750
let m = 0
while m < 5
  let p = lo[m]
  let q = hi[m]
  let su_slope = (su_w[q]-su_w[p])/(in_w[q]-in_w[p])
  let sd_slope = (sd_w[q]-sd_w[p])/(in_w[q]-in_w[p])
  let su_err = 100*(su_slope/k-1)
  let sd_err = 100*(sd_slope/k-1)
  let c = center[m]
  echo "slope_err_su_pct_$&c = $&su_err"
  echo "slope_err_sd_pct_$&c = $&sd_err"
  let m = m + 1
end
.endc
.end
