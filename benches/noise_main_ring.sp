* noise_main_ring: device noise into one main ring node at a frozen point of the cycle
.include corner.spice
.include cells.spice

.param band=4 center=1024 vin=0.012
* ring node voltages at the frozen point
.param v1=0.6 v2=0.6 v3=0.6 v4=0.6 v5=0.6 v6=0.6
.param fstart=100 fstop=1e9 points=5
.csparam fstart={fstart} fstop={fstop} points={points}
.param rsrc=1k redge=100p

.func bit(value, weight) {vdd*(floor(value/weight) - 2*floor(value/(2*weight)))}

* supplies, the chain on vdd and its loads on vload
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* enables
vbias_en bias_ens 0 {vdd}
rbias_en bias_ens bias_en {rsrc}
ven ens 0 {vdd}
ren ens en {rsrc}

* band code
vb3 b3s 0 {bit(band, 8)}
vb2 b2s 0 {bit(band, 4)}
vb1 b1s 0 {bit(band, 2)}
vb0 b0s 0 {bit(band, 1)}
rb3 b3s band3 {rsrc}
rb2 b2s band2 {rsrc}
rb1 b1s band1 {rsrc}
rb0 b0s band0 {rsrc}

* centering code
vce10 ce10s 0 {bit(center, 1024)}
vce9 ce9s 0 {bit(center, 512)}
vce8 ce8s 0 {bit(center, 256)}
vce7 ce7s 0 {bit(center, 128)}
vce6 ce6s 0 {bit(center, 64)}
vce5 ce5s 0 {bit(center, 32)}
vce4 ce4s 0 {bit(center, 16)}
vce3 ce3s 0 {bit(center, 8)}
vce2 ce2s 0 {bit(center, 4)}
vce1 ce1s 0 {bit(center, 2)}
vce0 ce0s 0 {bit(center, 1)}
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

* PFD2 outputs at their locked average, through the detector's output resistance
vup2 up2s 0 {vin}
vdn2 dn2s 0 {vin}
rup2 up2s up2 {rsrc}
rdn2 dn2s dn2 {rsrc}

* chain under test
xbias vdd 0 bias_en ib_iring ib_vcdl ib_v2i ib_pgen ib_buf ib_pfd bias
xfilt_p vdd 0 up2 vf_p ripple_filter
xfilt_n vdd 0 dn2 vf_n ripple_filter
xv2i vdd 0 ib_v2i vf_p vf_n
+ center10 center9 center8 center7 center6 center5 center4 center3 center2 center1 center0
+ ictl_p ictl_n v2i
xring vdd 0 ictl_p ictl_n band3 band2 band1 band0 en outp outn main_ring

* other bias consumers, diode loads on vload
xl_iring ib_iring ib_iring vload vload sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl_vcdl ib_vcdl ib_vcdl vload vload sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl_pgen ib_pgen ib_pgen vload vload sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl_buf ib_buf ib_buf vload vload sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* output buffer as the ring's load, divider clock input as 10 fF
xbuf vload 0 outp outn en clk_out div_clk out_buffer
cout clk_out 0 100f
cdiv div_clk 0 10f

* ring nodes held at the frozen point
* The held current of p2 is read through a unit transresistance, so the noise
* output in V/sqrt(Hz) is that node's short-circuit noise in A/sqrt(Hz).
vh1 xring.p1 0 {v1}
vh2 xring.n1 0 {v2}
vh3 xring.p2 h3 {v3}
vs3 h3 0 0
hs3 sense 0 vs3 1
vh4 xring.n2 0 {v4}
vh5 outp 0 {v5}
vh6 outn 0 {v6}

* input for the noise analysis, not connected to the circuit
vnin nin 0 0 ac 1
rnin nin 0 1k

.control
set num_threads=1
op
let held_current = i(vs3)
print held_current
noise v(sense) vnin dec $&points $&fstart $&fstop 1
setplot noise1
set filetype=ascii
write noise.raw
echo noise_done = 1
quit 0
.endc
.end
