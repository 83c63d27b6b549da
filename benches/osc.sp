* osc: main ring with v2i and bias, one band at up to four control points
.include corner.spice
.include cells.spice

.param band=8 npoints=1
.param center_a=1024 offset_a=0 center_b=1024 offset_b=0
.param center_c=1024 offset_c=0 center_d=1024 offset_d=0
.param vinp=0.012 vinn=0.012 tref=20n
.param fest=400e6
* tstep_max > 0 sets the largest time step, as a longer run's own step
.param tstep_max=0
.param fest_a={fest} fest_b={fest} fest_c={fest} fest_d={fest}
.param t_en=2n tsettle=15n ncyc=4
.param rsrc=1k rfilt=40k redge=100p

* each fest is only a rough guess, to size the step and the run of its point
.param tcount={t_en + tsettle}
.param tstep_a={tstep_max > 0 ? tstep_max : 1/(50*fest_a)} tstop_a={tcount + 1.35*(ncyc+2)/fest_a}
.param tstep_b={tstep_max > 0 ? tstep_max : 1/(50*fest_b)} tstop_b={tcount + 1.35*(ncyc+2)/fest_b}
.param tstep_c={tstep_max > 0 ? tstep_max : 1/(50*fest_c)} tstop_c={tcount + 1.35*(ncyc+2)/fest_c}
.param tstep_d={tstep_max > 0 ? tstep_max : 1/(50*fest_d)} tstop_d={tcount + 1.35*(ncyc+2)/fest_d}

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

* centering code, decoded from one source so that each point can alter it
vcode code 0 {center_a}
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
voffset offset 0 {offset_a}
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

.csparam npoints={npoints} ncyc={ncyc} nstop={ncyc+1} tcount={tcount} t_off={t_en-1n}
.csparam tstep_a={tstep_a} tstop_a={tstop_a} tstep_b={tstep_b} tstop_b={tstop_b}
.csparam tstep_c={tstep_c} tstop_c={tstop_c} tstep_d={tstep_d} tstop_d={tstop_d}
.csparam center_b={center_b} offset_b={offset_b} center_c={center_c} offset_c={offset_c}
.csparam center_d={center_d} offset_d={offset_d}

.options method=trap

* Each run stops at its last counted edge instead of at the sized stop time,
* which only has to be long enough when the frequency guess is low.
.meas tran t_first when v(outp)=v(outn) rise=1 td={tcount}
.meas tran t_last when v(outp)=v(outn) rise={ncyc+1} td={tcount}
.options autostop noinit

.control
set num_threads=1

* The ring needs about 15 ns after en rises before its frequency is within 0.1 %,
* because the start kicks ictl_p and ictl_n, so every point counts ncyc cycles after tcount.
* Each later point resets the circuit first, so its operating point is found
* from scratch and not from the state the last point's run ended in.

* point a
tran $&tstep_a $&tstop_a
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
  echo "point_a_failed = 1"
end

* point b
if npoints > 1
  reset
  alter vcode dc=$&center_b
  alter voffset dc=$&offset_b
  tran $&tstep_b $&tstop_b
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(outp)=v(outn) rise=1 td=$&tcount
  meas tran t2 when v(outp)=v(outn) rise=$&nstop td=$&tcount
  if t2 > t1
    let f_b_mhz = ncyc/(t2 - t1)/1e6
    meas tran i_dd avg i(vdd) from=t1 to=t2
    let i_b_ma = -i_dd*1e3
    print f_b_mhz i_b_ma
  else
    echo "point_b_failed = 1"
  end
end

* point c
if npoints > 2
  reset
  alter vcode dc=$&center_c
  alter voffset dc=$&offset_c
  tran $&tstep_c $&tstop_c
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(outp)=v(outn) rise=1 td=$&tcount
  meas tran t2 when v(outp)=v(outn) rise=$&nstop td=$&tcount
  if t2 > t1
    let f_c_mhz = ncyc/(t2 - t1)/1e6
    meas tran i_dd avg i(vdd) from=t1 to=t2
    let i_c_ma = -i_dd*1e3
    print f_c_mhz i_c_ma
  else
    echo "point_c_failed = 1"
  end
end

* point d
if npoints > 3
  reset
  alter vcode dc=$&center_d
  alter voffset dc=$&offset_d
  tran $&tstep_d $&tstop_d
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(outp)=v(outn) rise=1 td=$&tcount
  meas tran t2 when v(outp)=v(outn) rise=$&nstop td=$&tcount
  if t2 > t1
    let f_d_mhz = ncyc/(t2 - t1)/1e6
    meas tran i_dd avg i(vdd) from=t1 to=t2
    let i_d_ma = -i_dd*1e3
    print f_d_mhz i_d_ma
  else
    echo "point_d_failed = 1"
  end
end
.endc
.end
