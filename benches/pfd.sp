pfd testbench: phase error sweep, reset width, lead and wide
.include corner.spice
.include cells.spice

* dt > 0 puts the fb edge after the ref edge (UP pulse)
.param dt=1n
.param tref=20n
.param edge=100p
.param t0=5n

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference and feedback clocks, 200 ohm sources
Vref ref_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {tref/2-edge} {tref})
Rref ref_src ref 200
Vfb fb_src 0 PULSE(0 {vdd} {t0+dt} {edge} {edge} {tref/2-edge} {tref})
Rfb fb_src fb 200

* reset released after 1 ns
Vrst rst_src 0 PWL(0 {vdd} 0.9n {vdd} 1n 0)
Rrst rst_src rst 1k

* main detector into the pulse generator
Xmain vdd vss ref fb rst up dn upb dnb lead wide pfd
Ccontrol_lead lead 0 5f
Ccontrol_wide wide 0 5f
Xgen vdd vss up dn code2 code1 code0 ib su sd sub sdb pulse_gen
Rcode2 vdd code2 1k
Rcode1 vss code1 1k
Rcode0 vdd code0 1k
Ibias ib 0 10u
Csu su 0 40f
Csd sd 0 40f
Csub sub 0 40f
Csdb sdb 0 40f

* second detector into the ripple filters and v2i gates
Xpfd2 vdd vss ref fb rst up2 dn2 upb2 dnb2 lead2 wide2 pfd
Xfilter_up vdd vss up2 fup ripple_filter
Xfilter_dn vdd vss dn2 fdn ripple_filter
Xgate_up vss fup vss vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xgate_dn vss fdn vss vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u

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

.options method=trap
.control
set num_threads=1
tran 10p 44n

* second cycle, REF edge at 25 ns
let up_w = -1
let dn_w = -1
let up2_w = -1
let lead_v = -1
let wide_v = -1
meas tran up_w trig v(up) val=$&vhalf rise=1 td=21n targ v(up) val=$&vhalf fall=1 td=21n
meas tran dn_w trig v(dn) val=$&vhalf rise=1 td=21n targ v(dn) val=$&vhalf fall=1 td=21n
meas tran up2_w trig v(up2) val=$&vhalf rise=1 td=21n targ v(up2) val=$&vhalf fall=1 td=21n
meas tran lead_v find v(lead) at=40n
meas tran wide_v find v(wide) at=40n
let buf_rise = -1
let buf_fall = -1
meas tran buf_rise trig v(buf_src) val=$&vhalf rise=1 td=24n targ v(ref_p) val=$&vhalf rise=1 td=24n
meas tran buf_fall trig v(buf_src) val=$&vhalf fall=1 td=14n targ v(ref_n) val=$&vhalf rise=1 td=14n
let ref_p_ps = 1e12*buf_rise
let ref_n_ps = 1e12*buf_fall
let ref_skew_ps = ref_n_ps-ref_p_ps
print ref_p_ps ref_n_ps ref_skew_ps
let up_ns = up_w*1e9
let dn_ns = dn_w*1e9
let up2_ns = up2_w*1e9
let reset_ps = 1e12*(up_w+dn_w-abs(up_w-dn_w))/2
let lead = lead_v gt vhalf
let wide = wide_v gt vhalf
print up_ns dn_ns up2_ns reset_ps lead wide
.endc
.end
