* noise_int_ring: device noise into one ring node at a frozen point of the cycle
.include corner.spice
.include cells.spice

.param trim=128 fine=32
* ring node voltages at the frozen point
.param v1=0.6 v2=0.6 v3=0.6 v4=0.6 v5=0.6
.param fstart=100 fstop=1e9 points=5
.csparam fstart={fstart} fstop={fstop} points={points}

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
Vrun runs 0 {vdd}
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

* ring nodes held at the frozen point
* The held current of stage 3 is read through a unit transresistance, so the
* noise output in V/sqrt(Hz) is that node's short-circuit noise in A/sqrt(Hz).
Vh1 xring.s1 0 {v1}
Vh2 xring.s2 0 {v2}
Vh3 xring.s3 h3 {v3}
Vs3 h3 0 0
Hs3 sense 0 Vs3 1
Vh4 xring.s4 0 {v4}
Vh5 xring.s5 0 {v5}

* input for the noise analysis, not connected to the circuit
Vnin nin 0 0 ac 1
Rnin nin 0 1k

.control
set num_threads=1
op
let held_current = i(vs3)
print held_current
noise v(sense) Vnin dec $&points $&fstart $&fstop 1
setplot noise1
set filetype=ascii
write noise.raw
echo noise_done = 1
quit 0
.endc
.end
