ripple_filter testbench: loaded poles, group delay, ripple at 7 ns offset
.include corner.spice
.include cells.spice

.param rdrv=1k
.param offset=7n
.param tref=20n
.param edge=100p

Vdd vdd 0 {vdd}
Vss vss 0 0

* AC path, PFD2 output resistance into the filter
Vac ac_src 0 dc 0 ac 1
Rac ac_src ac_in {rdrv}
Xac vdd vss ac_in ac_out ripple_filter
Xgate_ac vdd ac_out vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2

* series resistance, output held at 0 V
Vr_in r_in 0 1
Vr_out r_out 0 0
Xres vdd vss r_in r_out ripple_filter

* PFD2-like pulses of the full offset
Vpulse pulse_src 0 PULSE(0 {vdd} 5n {edge} {edge} {offset-edge} {tref})
Rpulse pulse_src pulse_in {rdrv}
Xtran vdd vss pulse_in pulse_out ripple_filter
Xgate_tran vdd pulse_out vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2

.options method=trap
.control
set num_threads=1
op
let r_series_kohm = 1/i(vr_out)/1000
print r_series_kohm

* The sweep runs far past the main pole so that the phase reaches -90 degrees
* on the parasitic pole of the resistor and the driver.
ac dec 100 10k 100g
let mag_db = db(v(ac_out))
let phase_deg = 180/pi*cph(v(ac_out))
let f3db = -1
let h50 = 1
let f90 = -1
let ph100k = 1
meas ac f3db when mag_db=-3.0103
meas ac h50 find mag_db at=50e6
meas ac f90 when phase_deg=-90
meas ac ph100k find phase_deg at=100e3
* two real poles from their product (f90 squared) and the delay
if f3db > 0 and h50 < 0 and f90 > 0 and ph100k < 0
  let f3db_mhz = f3db/1e6
  let h50_db = h50
  let delay_ns = -1e9*ph100k/360/100e3
  let psum = 2*pi*delay_ns*1e-9*f90*f90
  let pprod = f90*f90
  if psum*psum/4 >= pprod
    let pole1_mhz = (psum/2-sqrt(psum*psum/4-pprod))/1e6
    let pole2_mhz = (psum/2+sqrt(psum*psum/4-pprod))/1e6
    print f3db_mhz h50_db delay_ns pole1_mhz pole2_mhz
  else
    echo "poles_failed = 1"
  end
else
  echo "ac_failed = 1"
end

tran 20p 400n
let out_mean = -1
let out_max = -1
let out_min = -1
meas tran out_mean avg v(pulse_out) from=360n to=380n
meas tran out_max max v(pulse_out) from=360n to=380n
meas tran out_min min v(pulse_out) from=360n to=380n
if out_mean > 0 and out_max > out_min
  let out_mean_v = out_mean
  let ripple_mv = 1000*(out_max-out_min)
  print out_mean_v ripple_mv
else
  echo "ripple_failed = 1"
end
.endc
.end
