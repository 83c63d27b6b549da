* v2i: control current against the centering code and the input difference
.include corner.spice
.include cells.spice

.param center=1024 vrest=0.012 vdiff=0 rsrc=1k
.param code_step=1 vdiff_max=0.5 vdiff_step=0.01

vdd vdd 0 {vdd}
vbias_en bias_ens 0 {vdd}
rbias_en bias_ens bias_en {rsrc}
xbias vdd 0 bias_en ib_iring ib_vcdl ib_v2i ib_pgen ib_buf ib_pfd bias

* code and difference as swept sources, decoded into bits and input levels
vcode code 0 {center}
vd diff 0 {vdiff}
* Between two whole codes every changing bit moves linearly from its level at
* the lower code to its level at the upper one, so a sweep with a step below 1
* walks each switch over instead of flipping it, and only whole codes are read.
.func bitof(value, weight) {floor(value/weight + 1e-6) - 2*floor(value/(2*weight) + 1e-6)}
.func whole(value) {floor(value + 1e-6)}
.func part(value) {max(value - whole(value), 0)}
.func level(value, weight) {vdd*(bitof(whole(value), weight)*(1 - part(value)) + bitof(whole(value) + 1, weight)*part(value))}
bce10 ce10s 0 v={level(v(code), 1024)}
bce9 ce9s 0 v={level(v(code), 512)}
bce8 ce8s 0 v={level(v(code), 256)}
bce7 ce7s 0 v={level(v(code), 128)}
bce6 ce6s 0 v={level(v(code), 64)}
bce5 ce5s 0 v={level(v(code), 32)}
bce4 ce4s 0 v={level(v(code), 16)}
bce3 ce3s 0 v={level(v(code), 8)}
bce2 ce2s 0 v={level(v(code), 4)}
bce1 ce1s 0 v={level(v(code), 2)}
bce0 ce0s 0 v={level(v(code), 1)}
rce10 ce10s center10 {rsrc}
rce9 ce9s center9 {rsrc}
rce8 ce8s center8 {rsrc}
rce7 ce7s center7 {rsrc}
rce6 ce6s center6 {rsrc}
rce5 ce5s center5 {rsrc}
rce4 ce4s center4 {rsrc}
rce3 ce3s center3 {rsrc}
rce2 ce2s center2 {rsrc}
rce1 ce1s center1 {rsrc}
rce0 ce0s center0 {rsrc}
binp inps 0 v={vrest + max(v(diff), 0)}
binn inns 0 v={vrest + max(-v(diff), 0)}
rinp inps inp 50k
rinn inns inn 50k

xv2i vdd 0 ib_v2i inp inn
+ center10 center9 center8 center7 center6 center5 center4 center3 center2 center1 center0
+ ictl_p ictl_n v2i

* starving devices of the three ring stages, drains held mid-rail
xlp dp ictl_p vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=72
xln dn ictl_n 0 0 sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=72
vmp dp 0 {vdd/2}
vmn vdd dn {vdd/2}

* other bias consumers as diode loads
xl_iring ib_iring ib_iring vdd vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl_vcdl ib_vcdl ib_vcdl vdd vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl_pgen ib_pgen ib_pgen vdd vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl_buf ib_buf ib_buf vdd vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

.csparam code_step={code_step} vdiff_max={vdiff_max} vdiff_step={vdiff_step} vdd_csp={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* A DC step that fails falls back to gmin stepping, so a point that has not
* converged in 30 iterations goes there at once. A relative tolerance of 1e-5
* keeps the solution at any one code within 0.01 LSB at no extra cost.
option itl2=30 reltol=1e-5 klu

op
let i_mid_ua = i(vmp)*1e6
print i_mid_ua

dc vcode 0 2047 $&code_step
let i_code_ua = i(vmp)*1e6
wrdata center_dac.txt i_code_ua

dc vd -$&vdiff_max $&vdiff_max $&vdiff_step
let i_diff_ua = i(vmp)*1e6
wrdata fine.txt i_diff_ua
.endc
.end
