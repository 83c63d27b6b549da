pulse_gen testbench: width ratio and latency for one code and input width
.include corner.spice
.include cells.spice

.param code=5
.param width=1n
.param tref=20n
.param edge=100p
.param t0=5n
.param bit2={floor(code/4)}
.param bit1={floor((code-4*bit2)/2)}
.param bit0={code-4*bit2-2*bit1}
.csparam code={code}
.csparam vhalf={vdd/2}

* supplies and bias sink
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias ib 0 10u

* equal pulses on both inputs
Vup up_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {width-edge} {tref})
Rup up_src up 200
Vdn dn_src 0 PULSE(0 {vdd} {t0} {edge} {edge} {width-edge} {tref})
Rdn dn_src dn 200

* static code
Vc2 c2_src 0 {vdd*bit2}
Rc2 c2_src code2 1k
Vc1 c1_src 0 {vdd*bit1}
Rc1 c1_src code1 1k
Vc0 c0_src 0 {vdd*bit0}
Rc0 c0_src code0 1k

Xgen vdd vss up dn code2 code1 code0 ib su sd sub sdb pulse_gen

* ring and line steering gates
Csu su 0 40f
Csd sd 0 40f
Csub sub 0 40f
Csdb sdb 0 40f

.options method=trap
.control
set num_threads=1
tran 10p 45n

* second pulse, input rising at 25 ns

let in_w = -1
let su_w = -1
let sd_w = -1
let su_start = -1
meas tran in_w trig v(up) val=$&vhalf rise=2 targ v(up) val=$&vhalf fall=2
meas tran su_w trig v(su) val=$&vhalf rise=2 targ v(su) val=$&vhalf fall=2
meas tran sd_w trig v(sd) val=$&vhalf rise=2 targ v(sd) val=$&vhalf fall=2
meas tran su_start trig v(up) val=$&vhalf rise=2 targ v(su) val=$&vhalf rise=2
let ratio = su_w/in_w
let ideal = (code+1)/8
let error_pct = 100*(ratio/ideal-1)
let latency_ns = 1e9*su_start
let mismatch_ps = 1e12*(su_w-sd_w)
let in_ns = 1e9*in_w
let out_ns = 1e9*su_w
print in_ns out_ns ratio error_pct latency_ns mismatch_ps
.endc
.end
