* divider testbench
.include corner.spice
.include cells.spice

.param fclk=0.8e9
.param ratio=12
* ratio_next is applied tshift after the third out rising edge and held for
* one output period, so it sets the length of that period alone
.param ratio_next=12
.param tedge=100p
.param tshift=1n

.param tclk={1/fclk}
.param tdel=2n
.param trel={tdel+4.6*tclk}
.param tstep1={tdel+(4+3*ratio)*tclk+tshift}
.param tstep2={tstep1+ratio_next*tclk}
* step rises after the fifth out rising edge and falls after the sixth, so the
* sixth edge comes late and the seventh early
.param tphase1={tstep2+ratio*tclk}
.param tphase2={tphase1+ratio*tclk}
.param tstop={tdel+(8+7*ratio+ratio_next)*tclk}

* ratio bits, now and for the one changed cycle
.param r0={ratio-2*floor(ratio/2)}
.param r1={floor(ratio/2)-2*floor(ratio/4)}
.param r2={floor(ratio/4)-2*floor(ratio/8)}
.param r3={floor(ratio/8)-2*floor(ratio/16)}
.param n0={ratio_next-2*floor(ratio_next/2)}
.param n1={floor(ratio_next/2)-2*floor(ratio_next/4)}
.param n2={floor(ratio_next/4)-2*floor(ratio_next/8)}
.param n3={floor(ratio_next/8)-2*floor(ratio_next/16)}

.csparam tclk={tclk}
.csparam trel={trel}
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam ratio={ratio}

* supplies
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* clock through the output buffer's divider clock stage
Vclk clks 0 PULSE(0 {vdd} {tdel} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk clks clkin 200
Xp1 clkm clkin vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xn1 clkm clkin 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xp2 clk clkm vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xn2 clk clkm 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cclk clk 0 3f

* reset and ratio through 1 kohm
Vrst rsts 0 PWL(0 {vdd} {trel} {vdd} {trel+tedge} 0)
Rrst rsts rst 1k
Vb0 b0s 0 PWL(0 {vdd*r0} {tstep1} {vdd*r0} {tstep1+tedge} {vdd*n0} {tstep2} {vdd*n0} {tstep2+tedge} {vdd*r0})
Vb1 b1s 0 PWL(0 {vdd*r1} {tstep1} {vdd*r1} {tstep1+tedge} {vdd*n1} {tstep2} {vdd*n1} {tstep2+tedge} {vdd*r1})
Vb2 b2s 0 PWL(0 {vdd*r2} {tstep1} {vdd*r2} {tstep1+tedge} {vdd*n2} {tstep2} {vdd*n2} {tstep2+tedge} {vdd*r2})
Vb3 b3s 0 PWL(0 {vdd*r3} {tstep1} {vdd*r3} {tstep1+tedge} {vdd*n3} {tstep2} {vdd*n3} {tstep2+tedge} {vdd*r3})
Rb0 b0s ratio0 1k
Rb1 b1s ratio1 1k
Rb2 b2s ratio2 1k
Rb3 b3s ratio3 1k
Vstep steps 0 PWL(0 0 {tphase1} 0 {tphase1+tedge} {vdd} {tphase2} {vdd} {tphase2+tedge} 0)
Rstep steps step 1k

Xdiv vdiv 0 clk ratio3 ratio2 ratio1 ratio0 rst step out divider
Cload out 0 10f

* The PSP models add no gmin, so a 1 Tohm shunt on every node guards the
* operating point at cold corners.
.options method=trap rshunt=1e12
.tran {tclk/50} {tstop}

.control
set num_threads=1
run

* first clk edge after release and the first seven output edges
let te1 = -1
meas tran te1 when v(clk)=$&half rise=1 td=$&trel
let ok = te1 > 0
let k = 1
while k <= 7
  let tr = -1
  let tf = -1
  meas tran tr when v(out)=$&half rise=$&k
  if tr > 0
    meas tran tf when v(out)=$&half fall=1 td=$&tr
  end
  if tr < 0 or tf < tr
    let ok = 0
  end
  let rise{$&k} = tr
  let fall{$&k} = tf
  let k = k + 1
end

if ok
  let lat = floor((rise1 - te1)/tclk) + 1
  let c2q = (rise1 - te1 - (lat - 1)*tclk)*1e9
  let cyc = (rise3 - rise2)/tclk
  let cyc_step = (rise4 - rise3)/tclk
  let cyc_after = (rise5 - rise4)/tclk
  let high = (fall2 - rise2)*1e9
  let phase_step_rise_ps = ((rise6 - rise5) - ratio*tclk)*1e12
  let phase_step_fall_ps = (ratio*tclk - (rise7 - rise6))*1e12
  let iavg = -1
  meas tran iavg avg i(Vdiv) from=$&rise1 to=$&rise2
  let ima = -iavg*1e3
  let pmw = ima*supply
  echo "div_cycles = $&cyc"
  echo "step_cycles = $&cyc_step"
  echo "after_cycles = $&cyc_after"
  echo "high_ns = $&high"
  echo "phase_step_rise_ps = $&phase_step_rise_ps"
  echo "phase_step_fall_ps = $&phase_step_fall_ps"
  echo "latency_edges = $&lat"
  echo "clk_to_out_ns = $&c2q"
  echo "div_power_mw = $&pmw"
  echo "div_ok = 1"
else
  echo "div_ok = 0"
end
.endc
.end
