* osc_kt: main ring gain, the V-to-I input pair stepped within one run so that both counts share one operating point
.include corner.spice
.include cells.spice

.param band=8 center=1024
.param vinp=0.012 vinn=0.012 swing=0.05
.param fest=600e6
* tstep_max > 0 sets the largest time step, as a longer run's own step
.param tstep_max=0
.param t_en=2n tsettle=40n ncyc=20 tstep_settle=100n
.param rsrc=1k rfilt=40k redge=100p

* inp high for the first count, inn high for the second
.param t_a={t_en + tsettle}
.param t_step={t_a + 1.35*(ncyc+2)/fest}
.param t_b={t_step + tstep_settle}
.param tstep={tstep_max > 0 ? tstep_max : 1/(50*fest)}
.param tstop={t_b + 1.35*(ncyc+2)/fest}

.func bit(value, weight) {vdd*(floor(value/weight + 1e-6) - 2*floor(value/(2*weight) + 1e-6))}

* supplies, the chain on vdd and its loads on vload
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* enables
vbias_en bias_ens 0 {vdd}
rbias_en bias_ens bias_en {rsrc}
ven ens 0 pwl(0 0 {t_en} 0 {t_en+redge} {vdd})
ren ens en {rsrc}

* band and centering codes
vb3 b3s 0 {bit(band, 8)}
vb2 b2s 0 {bit(band, 4)}
vb1 b1s 0 {bit(band, 2)}
vb0 b0s 0 {bit(band, 1)}
rb3 b3s band3 {rsrc}
rb2 b2s band2 {rsrc}
rb1 b1s band1 {rsrc}
rb0 b0s band0 {rsrc}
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

* control inputs through the ripple filter's output resistance
vinp inps 0 pwl(0 {vinp+swing} {t_step} {vinp+swing} {t_step+redge} {vinp})
vinn inns 0 pwl(0 {vinn} {t_step} {vinn} {t_step+redge} {vinn+swing})
rinp inps inp {rfilt}
rinn inns inn {rfilt}

* chain under test
xbias vdd 0 bias_en ib_iring ib_vcdl ib_v2i ib_pgen ib_buf ib_pfd bias
xv2i vdd 0 ib_v2i inp inn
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

.csparam ncyc={ncyc} nstop={ncyc+1} t_a={t_a} t_b={t_b} tstep={tstep} tstop={tstop}

.options method=trap

* the run stops at the second count's last edge
.meas tran t_b_last when v(outp)=v(outn) rise={ncyc+1} td={t_b}
.options autostop noinit

.control
set num_threads=1
tran $&tstep $&tstop
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
meas tran t1 when v(outp)=v(outn) rise=1 td=$&t_a
meas tran t2 when v(outp)=v(outn) rise=$&nstop td=$&t_a
meas tran t3 when v(outp)=v(outn) rise=1 td=$&t_b
meas tran t4 when v(outp)=v(outn) rise=$&nstop td=$&t_b
if t2 > t1 and t3 > t2 and t4 > t3
  let f_high_mhz = ncyc/(t2 - t1)/1e6
  let f_low_mhz = ncyc/(t4 - t3)/1e6
  print f_high_mhz f_low_mhz
else
  echo "count_failed = 1"
end
.endc
.end
