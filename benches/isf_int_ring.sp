* isf_int_ring: charge kicks into one integrating ring node
.include corner.spice
.include cells.spice

.param trim=128 fine=32
.param period=20n steps=200
.param trun=5n settle=6
* kicks: one every kick_period, the first after settle ring cycles
.param kicks=40 kick_period=81n kick_charge=5f kick_width=0.4n kick_edge=50p
.param tstop={trun+(settle+2)*period+kicks*kick_period}
.param kick_amp={kick_charge/(kick_width+kick_edge)}
.param kick_start={trun+settle*period}
* extra current drawn from the bias input, for d ln f / d ln I
.param probe=0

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
.func bit(value, weight) {vdd*(floor(value/weight) - 2*floor(value/(2*weight)))}
Vt7 t7s 0 {bit(trim, 128)}
Vt6 t6s 0 {bit(trim, 64)}
Vt5 t5s 0 {bit(trim, 32)}
Vt4 t4s 0 {bit(trim, 16)}
Vt3 t3s 0 {bit(trim, 8)}
Vt2 t2s 0 {bit(trim, 4)}
Vt1 t1s 0 {bit(trim, 2)}
Vt0 t0s 0 {bit(trim, 1)}
Vf5 f5s 0 {bit(fine, 32)}
Vf4 f4s 0 {bit(fine, 16)}
Vf3 f3s 0 {bit(fine, 8)}
Vf2 f2s 0 {bit(fine, 4)}
Vf1 f1s 0 {bit(fine, 2)}
Vf0 f0s 0 {bit(fine, 1)}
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

* run, steering legs idle
Vrun runs 0 PULSE(0 {vdd} {trun} 100p 100p 1 2)
Rrun runs run 200
Rsu su 0 200
Rsd sd 0 200
Rgear gear 0 1k

* ring under test
Xring vdd_ring 0 ib trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 su sd gear gear run out int_ring

* loads: vcdl first stage inverter and 10 fF of logic
XNload dload out 0 0 sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPload dload out vdd_logic vdd_logic sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Cdload dload 0 300f
Clogic out 0 10f

* probe on the bias input, a bench source
Iprobe ib 0 {probe}

* kick into stage 3, reached by its flattened name
* The kick is a bench probe, not part of the IP. Its charge is about 1 % of
* the node's swing so the phase answer stays linear.
Ikick xring.s3 0 PULSE(0 {-kick_amp} {kick_start} {kick_edge} {kick_edge} {kick_width} {kick_period})

.options method=trap
.tran {period/steps} {tstop} 0 {period/steps}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata isf.txt v(xring.s1) v(xring.s2) v(xring.s3) v(xring.s4) v(xring.s5) v(out) i(vring)
echo isf_done = 1
quit 0
.endc
.end
