* osc_bands: main ring with v2i and bias, one control point at up to sixteen bands
.include corner.spice
.include cells.spice

* fest_k is the rough frequency of band k that sizes its step and run, 0 skips it
.param band=8 center=1024 offset=0
.param fest_0=0 fest_1=0 fest_2=0 fest_3=0 fest_4=0 fest_5=0 fest_6=0 fest_7=0 fest_8=0 fest_9=0 fest_10=0 fest_11=0 fest_12=0 fest_13=0 fest_14=0 fest_15=0
.param vinp=0.012 vinn=0.012 tref=20n
.param t_en=2n tsettle=15n ncyc=3
.param rsrc=1k rfilt=40k redge=100p
.param tcount={t_en + tsettle}

.func bit(value, weight) {vdd*(floor(value/weight + 1e-6) - 2*floor(value/(2*weight) + 1e-6))}

* supplies, the chain on vdd and its loads on vload
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* enables
vbias_en bias_ens 0 {vdd}
rbias_en bias_ens bias_en {rsrc}
ven ens 0 pwl(0 0 {t_en} 0 {t_en+redge} {vdd})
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

* centering code, decoded from one source
vcode code 0 {center}
bce10 ce10s 0 v={bit(v(code), 1024)}
bce9 ce9s 0 v={bit(v(code), 512)}
bce8 ce8s 0 v={bit(v(code), 256)}
bce7 ce7s 0 v={bit(v(code), 128)}
bce6 ce6s 0 v={bit(v(code), 64)}
bce5 ce5s 0 v={bit(v(code), 32)}
bce4 ce4s 0 v={bit(v(code), 16)}
bce3 ce3s 0 v={bit(v(code), 8)}
bce2 ce2s 0 v={bit(v(code), 4)}
bce1 ce1s 0 v={bit(v(code), 2)}
bce0 ce0s 0 v={bit(v(code), 1)}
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
* PFD2 offset in seconds, UP2 filtered on inp for a positive offset
voffset offset 0 {offset}
binp inps 0 v={vinp + vdd*max(v(offset), 0)/tref}
binn inns 0 v={vinn + vdd*max(-v(offset), 0)/tref}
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

.csparam ncyc={ncyc} nstop={ncyc+1} tcount={tcount} vdd_level={vdd}
.csparam fest_0={fest_0} fest_1={fest_1} fest_2={fest_2} fest_3={fest_3} fest_4={fest_4} fest_5={fest_5} fest_6={fest_6} fest_7={fest_7}
.csparam fest_8={fest_8} fest_9={fest_9} fest_10={fest_10} fest_11={fest_11} fest_12={fest_12} fest_13={fest_13} fest_14={fest_14} fest_15={fest_15}

.options method=trap

.meas tran t_first when v(outp)=v(outn) rise=1 td={tcount}
.meas tran t_last when v(outp)=v(outn) rise={ncyc+1} td={tcount}
.options autostop noinit

.control
set num_threads=1
set wr_vecnames
option numdgt=10

* Every band restarts the ring from an operating point found from scratch, as
* a run of its own does. Without the reset the operating point starts from the
* last run's state, and the plates of the units switched out keep its levels.
compose fests values $&fest_0 $&fest_1 $&fest_2 $&fest_3 $&fest_4 $&fest_5 $&fest_6 $&fest_7 $&fest_8 $&fest_9 $&fest_10 $&fest_11 $&fest_12 $&fest_13 $&fest_14 $&fest_15
let freq = vector(16)*0
let current = vector(16)*0
let k = 0
while k < 16
  let fest = fests[k]
  if fest > 0
    reset
    let level3 = vdd_level*floor(k/8)
    let level2 = vdd_level*(floor(k/4) - 2*floor(k/8))
    let level1 = vdd_level*(floor(k/2) - 2*floor(k/4))
    let level0 = vdd_level*(k - 2*floor(k/2))
    alter vb3 dc=$&level3
    alter vb2 dc=$&level2
    alter vb1 dc=$&level1
    alter vb0 dc=$&level0
    let tstep = 1/(50*fest)
    let tstop = tcount + 1.35*(ncyc+2)/fest
    tran $&tstep $&tstop
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(outp)=v(outn) rise=1 td=$&tcount
    meas tran t2 when v(outp)=v(outn) rise=$&nstop td=$&tcount
    if t2 > t1
      let freq[k] = ncyc/(t2 - t1)/1e6
      meas tran i_dd avg i(vdd) from=t1 to=t2
      let current[k] = -i_dd*1e3
    end
  end
  let k = k + 1
end

let k = 0
while k < 16
  if fests[k] > 0
    let band_index = k
    let band_f_mhz = freq[k]
    let band_i_ma = current[k]
    print band_index band_f_mhz band_i_ma
  end
  let k = k + 1
end
.endc
.end
