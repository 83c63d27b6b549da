* bias testbench: output currents and drift, power, start-up, filter corner and noise
.include corner.spice
.include cells.spice

.param rsrc=1k rsupply=10 tramp=10u
.param tstop=3m tmax=0.5u ten=20u
.param fref=50e6

* supplies, the loads on their own source so that the bias draw is separate
vdd vdd_src 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsupply vdd_src vdd {rsupply}
vload vload 0 {vdd}

* enable follows the supply in the ramp run, a step in the enable run
ven en_src 0 dc {vdd} pwl(0 0 {tramp} {vdd})
ren en_src en {rsrc}

xbias vdd 0 en ib_iring ib_vcdl ib_v2i ib_pgen ib_buf ib_pfd bias

* loads: input diodes of ring, line, V-to-I and pulse generator, and the
* mirror gates behind the ring and line diodes
vm_iring vload l_iring 0
vm_vcdl vload l_vcdl 0
vm_v2i vload l_v2i 0
vm_pgen vload l_pgen 0
vm_buf vload l_buf 0
xd_iring ib_iring ib_iring l_iring l_iring sg13_lv_pmos w=0.5u l=2u m=30 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg_iring vload ib_iring vload vload sg13_lv_pmos w=0.5u l=2u m=520 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd_vcdl ib_vcdl ib_vcdl l_vcdl l_vcdl sg13_lv_pmos w=0.5u l=2u m=30 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg_vcdl vload ib_vcdl vload vload sg13_lv_pmos w=0.5u l=2u m=520 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd_v2i ib_v2i ib_v2i l_v2i l_v2i sg13_lv_pmos w=4u l=2u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xg_v2i vload ib_v2i vload vload sg13_lv_pmos w=4u l=2u m=20 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xd_pgen ib_pgen ib_pgen l_pgen l_pgen sg13_lv_pmos w=2u l=4u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_buf ib_buf ib_buf l_buf l_buf sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* The filter is measured by a test current into the bias's mix node, so this
* deck names a node inside the block (sa, the diode ahead of the low-pass).
iinject 0 xbias.sa dc 0 ac 1u

* output current as a voltage for .noise, 1 V per A
hsense_iring sense_iring 0 vm_iring 1
hsense_pgen sense_pgen 0 vm_pgen 1

.csparam tstop={tstop} tmax={tmax} ten={ten} ten_edge={ten+100p} fref={fref} vsupply={vdd}

.options method=trap

.control
set num_threads=1

* operating point at the corner
op
let i_iring_ua = i(vm_iring)*1e6
let i_vcdl_ua = i(vm_vcdl)*1e6
let i_v2i_ua = i(vm_v2i)*1e6
let i_pgen_ua = i(vm_pgen)*1e6
let i_buf_ua = i(vm_buf)*1e6
let i_own = -i(vdd)
let i_sinks = i(vm_iring) + i(vm_vcdl) + i(vm_v2i) + i(vm_pgen) + i(vm_buf)
let p_own_uw = i_own*vsupply*1e6
let p_uw = (i_own + i_sinks)*vsupply*1e6
print i_iring_ua i_vcdl_ua i_v2i_ua i_pgen_ua i_buf_ua
print p_own_uw p_uw
let final_iring = i(vm_iring)
let final_v2i = i(vm_v2i)

* filter corner, filtered over unfiltered output from the same mix node
ac dec 20 10 1meg
let ratio = mag(i(vm_iring))/mag(i(vm_pgen))
let ratio_rel = ratio/ratio[0]
let f_corner = -1
let atten_100k = -1
meas ac f_corner when ratio_rel=0.7071 fall=1
meas ac atten_100k find ratio_rel at=100e3
if f_corner < 0 or atten_100k < 0
  echo measure_failed = 1
  quit 1
end
let filter_khz = f_corner/1e3
print filter_khz atten_100k

* output noise density at 1, 10 and 100 kHz (points 20, 30 and 40 of the sweep)
noise v(sense_iring) iinject dec 10 10 10meg
setplot noise1
if abs(frequency[20]/1e3 - 1) > 1e-6 or abs(frequency[40]/1e5 - 1) > 1e-6
  echo measure_failed = 1
  quit 1
end
let noise_iring_1k_pa = onoise_spectrum[20]*1e12
let noise_iring_10k_pa = onoise_spectrum[30]*1e12
let noise_iring_100k_pa = onoise_spectrum[40]*1e12
print noise_iring_1k_pa noise_iring_10k_pa noise_iring_100k_pa
wrdata noise_iring.txt onoise_spectrum
setplot noise2
let noise_iring_rms_na = onoise_total*1e9
print noise_iring_rms_na
noise v(sense_pgen) iinject dec 10 10 10meg
setplot noise3
let noise_pgen_1k_pa = onoise_spectrum[20]*1e12
let noise_pgen_10k_pa = onoise_spectrum[30]*1e12
let noise_pgen_100k_pa = onoise_spectrum[40]*1e12
print noise_pgen_1k_pa noise_pgen_10k_pa noise_pgen_100k_pa
wrdata noise_pgen.txt onoise_spectrum
setplot noise4
let noise_pgen_rms_na = onoise_total*1e9
print noise_pgen_rms_na

* drift of each output from -40 to 125 C
dc temp -40 125 165
let i_iring_cold_ua = i(vm_iring)[0]*1e6
let i_iring_hot_ua = i(vm_iring)[1]*1e6
let i_v2i_cold_ua = i(vm_v2i)[0]*1e6
let i_v2i_hot_ua = i(vm_v2i)[1]*1e6
let i_pgen_cold_ua = i(vm_pgen)[0]*1e6
let i_pgen_hot_ua = i(vm_pgen)[1]*1e6
let drift_iring_pct = (i_iring_hot_ua/i_iring_cold_ua - 1)*100
let drift_v2i_pct = (i_v2i_hot_ua/i_v2i_cold_ua - 1)*100
let drift_pgen_pct = (i_pgen_hot_ua/i_pgen_cold_ua - 1)*100
print i_iring_cold_ua i_iring_hot_ua i_v2i_cold_ua i_v2i_hot_ua i_pgen_cold_ua i_pgen_hot_ua
print drift_iring_pct drift_v2i_pct drift_pgen_pct

* start-up from a 0 V supply ramp, en tied to the supply
tran $&tmax $&tstop 0 $&tmax uic
let err_v2i = abs(i(vm_v2i)/op1.final_v2i - 1)
let err_iring = abs(i(vm_iring)/op1.final_iring - 1)
let t_v2i = -1
let t_iring = -1
let end_v2i = 1
let end_iring = 1
meas tran t_v2i when err_v2i=0.01 cross=last
meas tran t_iring when err_iring=0.01 cross=last
meas tran end_v2i find err_v2i at=$&tstop
meas tran end_iring find err_iring at=$&tstop
if t_v2i < 0 or t_iring < 0 or end_v2i > 0.002 or end_iring > 0.002
  echo startup_failed = 1
  quit 1
end
let ramp_v2i_us = t_v2i*1e6
let ramp_iring_us = t_iring*1e6
print ramp_v2i_us ramp_iring_us

* enable step with the supply already up; the op before it sees en low
alter @vdd[pwl] = [ 0 $&vsupply 1 $&vsupply ]
alter @ven[pwl] = [ 0 0 $&ten 0 $&ten_edge $&vsupply ]
alter ven dc = 0
tran $&tmax $&tstop 0 $&tmax
let err_iring = abs(i(vm_iring)/op1.final_iring - 1)
let t_1pct = -1
let t_01pct = -1
let end_en = 1
meas tran t_1pct when err_iring=0.01 cross=last
meas tran t_01pct when err_iring=0.001 cross=last
meas tran end_en find err_iring at=$&tstop
if t_1pct < 0 or t_01pct < 0 or end_en > 0.0005
  echo enable_failed = 1
  quit 1
end
let settle_1pct_us = (t_1pct - ten)*1e6
let settle_01pct_us = (t_01pct - ten)*1e6
let settle_cycles = (t_01pct - ten)*fref
print settle_1pct_us settle_01pct_us settle_cycles
quit 0
.endc
.end
