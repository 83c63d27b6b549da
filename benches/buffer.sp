* out_buffer testbench
.include corner.spice
.include cells.spice

.param fclk=0.6e9
.param swing=0.9
.param vcm={vdd-swing/2}
.param tedge=100p
.param nskip=6
.param ncyc=10

.param tclk={1/fclk}
.param tdel=2n
.param vlow={vcm-swing/2}
.param vhigh={vcm+swing/2}
.param tstop={tdel+(nskip+ncyc+2)*tclk}

.csparam tclk={tclk}
.csparam tdel={tdel}
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam swing={swing}
.csparam nskip={nskip}
.csparam ncyc={ncyc}

* supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vdiv vdiv 0 {vdd}

* ring outputs through 200 ohm
Vinp ps 0 PULSE({vlow} {vhigh} {tdel} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vinn ns 0 PULSE({vhigh} {vlow} {tdel} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rinp ps inp 200
Rinn ns inn 200

* enable, reset and ratio 12 through 1 kohm
Ven ens 0 PWL(0 0 1n 0 1.1n {vdd})
Ren ens en 1k
Vrst rsts 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Rrst rsts rst 1k
Rr3 vdd ratio3 1k
Rr2 vdd ratio2 1k
Rr1 0 ratio1 1k
Rr0 0 ratio0 1k

Xbuf vbuf 0 inp inn en out div_clk out_buffer
Cload out 0 100f

* divider as the real div_clk load
Xdiv vdiv 0 div_clk ratio3 ratio2 ratio1 ratio0 rst div divider
Cdiv div 0 10f

* The PSP models add no gmin, so a 1 Tohm shunt on every node guards the
* operating point at cold corners.
.options method=trap rshunt=1e12
.tran {tclk/200} {tstop}

.control
set num_threads=1
run

let ok = 1
let dsum = 0
let dmin = 100
let dmax = 0
let k = nskip
while k < nskip + ncyc
  let k1 = k + 1
  let ra = -1
  let rb = -1
  let fa = -1
  meas tran ra when v(out)=$&half rise=$&k
  meas tran fa when v(out)=$&half fall=$&k
  meas tran rb when v(out)=$&half rise=$&k1
  if ra < 0 or fa < ra or rb < fa
    let ok = 0
  else
    let duty = 100*(fa - ra)/(rb - ra)
    let dsum = dsum + duty
    if duty < dmin
      let dmin = duty
    end
    if duty > dmax
      let dmax = duty
    end
  end
  let k = k + 1
end

* buffer current and input charge per edge over the same window
let t0 = tdel + nskip*tclk
let t1 = tdel + (nskip + ncyc)*tclk
let t2 = t0 - 20e-12
let t3 = t0 + tclk/2 - 20e-12
let iavg = 0
let qin = 0
meas tran iavg avg i(Vbuf) from=$&t0 to=$&t1
meas tran qin integ i(Vinp) from=$&t2 to=$&t3

if ok
  let dpct = dsum/ncyc
  let ima = -iavg*1e3
  let pmw = ima*supply
  let cff = -qin/swing*1e15
  echo "duty_pct = $&dpct"
  echo "duty_min_pct = $&dmin"
  echo "duty_max_pct = $&dmax"
  echo "i_ma = $&ima"
  echo "buffer_power_mw = $&pmw"
  echo "cin_ff = $&cff"
  echo "buffer_ok = 1"
else
  echo "buffer_ok = 0"
end
.endc
.end
