* out_buffer driven by the main ring, one band at one control point
.include corner.spice
.include cells.spice

.param band=8 vinp=0.012 vinn=0.012 center=1024
.param fest=400e6 slack=0.8 t_en=0.5n tsettle=10n ncyc=2
.param rsrc=1k rfilt=50k redge=100p

* fest is only a guess, to size the run. The run ends a quarter period after
* the last counted edge at the latest phase and at fest times slack.
* The step stays at 33 ps at every frequency, because at 0.3 GHz a step of
* 1/50 cycle moves duty by 0.2 %.
.param tstep=33p tstop={t_en + tsettle + (ncyc+1.25)/(slack*fest)}

.func bit(value, weight) {vdd*(floor(value/weight) - 2*floor(value/(2*weight)))}

* supplies, the buffer on its own so its current is seen alone
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}

* enables and reset
vbias_en bias_ens 0 {vdd}
rbias_en bias_ens bias_en {rsrc}
ven ens 0 pwl(0 0 {t_en} 0 {t_en+redge} {vdd})
ren ens en {rsrc}
vrst rsts 0 pwl(0 {vdd} {t_en} {vdd} {t_en+redge} 0)
rrst rsts rst {rsrc}

* band and ratio 12
vb3 b3s 0 {bit(band, 8)}
vb2 b2s 0 {bit(band, 4)}
vb1 b1s 0 {bit(band, 2)}
vb0 b0s 0 {bit(band, 1)}
rb3 b3s band3 {rsrc}
rb2 b2s band2 {rsrc}
rb1 b1s band1 {rsrc}
rb0 b0s band0 {rsrc}
rr3 vdd ratio3 {rsrc}
rr2 vdd ratio2 {rsrc}
rr1 0 ratio1 {rsrc}
rr0 0 ratio0 {rsrc}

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

* control inputs through the ripple filter's output resistance
vinp inps 0 {vinp}
vinn inns 0 {vinn}
rinp inps inp {rfilt}
rinn inns inn {rfilt}

* oscillator chain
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

* buffer under test, rated load and the real divider on div_clk
xbuf vbuf 0 outp outn en clk_out div_clk out_buffer
cout clk_out 0 100f
xdiv vload 0 div_clk ratio3 ratio2 ratio1 ratio0 rst 0 div divider
cdiv div 0 10f

.save v(clk_out) v(outp) v(outn) i(vbuf)
.options method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let ibuf = -i(vbuf)
wrdata buffer_wave.txt clk_out outp outn ibuf
.endc
.end
