* osc: main ring with v2i and bias, one band at one control point and optionally both ends
.include corner.spice
.include cells.spice

.param band=8 vinp=0.012 vinn=0.012 ends=0 center=1024
.param vend=0.43 vrest=0.01
.param fest=400e6 t_en=2n tsettle=15n ncyc=4
.param rsrc=1k rfilt=50k redge=100p

* fest is only a rough guess, to size the step and the run of each point
.param tstep={1/(50*fest)} tcount={t_en + tsettle}
.param tstop={tcount + 1.35*(ncyc+2)/fest}
.param tstop_low={tcount + 1.35*(ncyc+2)/(0.8*fest)}
.param tstop_high={tcount + 1.35*(ncyc+2)/(1.1*fest)}

.func bit(value, weight) {vdd*(floor(value/weight) - 2*floor(value/(2*weight)))}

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

* chain under test
xbias vdd 0 bias_en ib_iring ib_vcdl ib_v2i ib_pgen ib_buf bias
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

.csparam ends={ends} ncyc={ncyc} nstop={ncyc+1} tcount={tcount} t_off={t_en-1n}
.csparam tstep={tstep} tstop={tstop} tstop_low={tstop_low} tstop_high={tstop_high}
.csparam vend={vend} vrest={vrest}

.options method=trap

.control
set num_threads=1

* The ring needs about 15 ns after en rises before its frequency is within 0.1 %,
* because the start kicks ictl_p and ictl_n, so every point counts ncyc cycles after tcount.

* given point
tran $&tstep $&tstop
meas tran outp_off find v(outp) at=$&t_off
meas tran outn_off find v(outn) at=$&t_off
print outp_off outn_off
let t1 = 0
let t2 = 0
meas tran t1 when v(outp)=v(outn) rise=1 td=$&tcount
meas tran t2 when v(outp)=v(outn) rise=$&nstop td=$&tcount
if t2 > t1
  let f_mhz = ncyc/(t2 - t1)/1e6
  meas tran i_dd avg i(vdd) from=t1 to=t2
  let i_ma = -i_dd*1e3
  print f_mhz i_ma
else
  echo "osc_failed = 1"
end

* low end, inn high
if ends > 0
  alter vinp dc=$&vrest
  alter vinn dc=$&vend
  tran $&tstep $&tstop_low
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(outp)=v(outn) rise=1 td=$&tcount
  meas tran t2 when v(outp)=v(outn) rise=$&nstop td=$&tcount
  if t2 > t1
    let f_low_mhz = ncyc/(t2 - t1)/1e6
    print f_low_mhz
  else
    echo "low_failed = 1"
  end
end

* high end, inp high
if ends > 0
  alter vinp dc=$&vend
  alter vinn dc=$&vrest
  tran $&tstep $&tstop_high
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(outp)=v(outn) rise=1 td=$&tcount
  meas tran t2 when v(outp)=v(outn) rise=$&nstop td=$&tcount
  if t2 > t1
    let f_high_mhz = ncyc/(t2 - t1)/1e6
    print f_high_mhz
  else
    echo "high_failed = 1"
  end
end
.endc
.end
