* int_trim through d_cosim: preset load and fine dither count
.include corner.spice
.include cells.spice

* The image path is relative to the run folder, which is build/hand/cosim_check
* by default. The quotes are part of the value, so another path is given as
* --param 'image="/abs/path/int_trim.vvp"'.
.param image="../../rtl/int_trim.vvp"

* fine_code must be even, so that fine0 carries the dither alone
.param coarse_code=128
.param fine_code=20
.param frac_code=65536
.param ncycles=64
.param tref=20n

.csparam ncycles={ncycles}
.csparam tref={tref}
.csparam coarse_code={coarse_code}
.csparam fine_code={fine_code}
.csparam frac_code={frac_code}
.csparam vdd={vdd}

.options method=trap

* static code bit through 1 kohm
.subckt code_bit out code=0 weight=1
vbit drive 0 {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}
rbit drive out 1k
cwire out 0 10f
.ends

* reference clock, first rising edge at 10 ns
vref ref_drive 0 pulse(0 {vdd} 10n 100p 100p {tref/2-100p} {tref})
rref ref_drive clk 200
cclk clk 0 10f

* reset released at 25 ns, load over the 50 ns edge
vrst rst_drive 0 pwl(0 0 25n 0 25.1n {vdd})
rrst rst_drive rst_n 1k
crst rst_n 0 10f
vload load_drive 0 pwl(0 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0)
rload load_drive load 1k
cload load 0 10f

* lead toggles, which the tracker must ignore while track_en is low
vlead lead_drive 0 pulse(0 {vdd} 15n 100p 100p {tref-100p} {2*tref})
rlead lead_drive lead 1k
clead lead 0 10f

xtrack track_en code_bit code=0
xgear fast_gear code_bit code=0

xpc7 pc7 code_bit code={coarse_code} weight=128
xpc6 pc6 code_bit code={coarse_code} weight=64
xpc5 pc5 code_bit code={coarse_code} weight=32
xpc4 pc4 code_bit code={coarse_code} weight=16
xpc3 pc3 code_bit code={coarse_code} weight=8
xpc2 pc2 code_bit code={coarse_code} weight=4
xpc1 pc1 code_bit code={coarse_code} weight=2
xpc0 pc0 code_bit code={coarse_code} weight=1

xpf5 pf5 code_bit code={fine_code} weight=32
xpf4 pf4 code_bit code={fine_code} weight=16
xpf3 pf3 code_bit code={fine_code} weight=8
xpf2 pf2 code_bit code={fine_code} weight=4
xpf1 pf1 code_bit code={fine_code} weight=2
xpf0 pf0 code_bit code={fine_code} weight=1

xpq17 pq17 code_bit code={frac_code} weight=131072
xpq16 pq16 code_bit code={frac_code} weight=65536
xpq15 pq15 code_bit code={frac_code} weight=32768
xpq14 pq14 code_bit code={frac_code} weight=16384
xpq13 pq13 code_bit code={frac_code} weight=8192
xpq12 pq12 code_bit code={frac_code} weight=4096
xpq11 pq11 code_bit code={frac_code} weight=2048
xpq10 pq10 code_bit code={frac_code} weight=1024
xpq9 pq9 code_bit code={frac_code} weight=512
xpq8 pq8 code_bit code={frac_code} weight=256
xpq7 pq7 code_bit code={frac_code} weight=128
xpq6 pq6 code_bit code={frac_code} weight=64
xpq5 pq5 code_bit code={frac_code} weight=32
xpq4 pq4 code_bit code={frac_code} weight=16
xpq3 pq3 code_bit code={frac_code} weight=8
xpq2 pq2 code_bit code={frac_code} weight=4
xpq1 pq1 code_bit code={frac_code} weight=2
xpq0 pq0 code_bit code={frac_code} weight=1

* logic inputs, in the module's port order with each vector MSB first
ain [clk rst_n lead track_en fast_gear load
+ pc7 pc6 pc5 pc4 pc3 pc2 pc1 pc0
+ pf5 pf4 pf3 pf2 pf1 pf0
+ pq17 pq16 pq15 pq14 pq13 pq12 pq11 pq10 pq9 pq8 pq7 pq6 pq5 pq4 pq3 pq2 pq1 pq0]
+ [d_clk d_rst_n d_lead d_track_en d_fast_gear d_load
+ d_pc7 d_pc6 d_pc5 d_pc4 d_pc3 d_pc2 d_pc1 d_pc0
+ d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0
+ d_pq17 d_pq16 d_pq15 d_pq14 d_pq13 d_pq12 d_pq11 d_pq10 d_pq9 d_pq8
+ d_pq7 d_pq6 d_pq5 d_pq4 d_pq3 d_pq2 d_pq1 d_pq0] logic_in
* One threshold for both levels, because a bridge input between in_low and
* in_high reads as x and Verilog takes 0-x-1 as two rising clock edges.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

alogic [d_clk d_rst_n d_lead d_track_en d_fast_gear d_load
+ d_pc7 d_pc6 d_pc5 d_pc4 d_pc3 d_pc2 d_pc1 d_pc0
+ d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0
+ d_pq17 d_pq16 d_pq15 d_pq14 d_pq13 d_pq12 d_pq11 d_pq10 d_pq9 d_pq8
+ d_pq7 d_pq6 d_pq5 d_pq4 d_pq3 d_pq2 d_pq1 d_pq0]
+ [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] int_trim
.model int_trim d_cosim simulation="ivlng" sim_args=[{image}] delay=100p

* logic outputs, full swing into 1 kohm and 10 fF per bit
aout [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [c7_drive c6_drive c5_drive c4_drive c3_drive c2_drive c1_drive c0_drive
+ f5_drive f4_drive f3_drive f2_drive f1_drive f0_drive] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.subckt trim_load drive out
rout drive out 1k
cgate out 0 10f
.ends
xlc7 c7_drive coarse7 trim_load
xlc6 c6_drive coarse6 trim_load
xlc5 c5_drive coarse5 trim_load
xlc4 c4_drive coarse4 trim_load
xlc3 c3_drive coarse3 trim_load
xlc2 c2_drive coarse2 trim_load
xlc1 c1_drive coarse1 trim_load
xlc0 c0_drive coarse0 trim_load
xlf5 f5_drive fine5 trim_load
xlf4 f4_drive fine4 trim_load
xlf3 f3_drive fine3 trim_load
xlf2 f2_drive fine2 trim_load
xlf1 f1_drive fine1 trim_load
xlf0 f0_drive fine0 trim_load

.control
set num_threads=1
let tstop = 60n + (ncycles + 1) * tref
tran 10p $&tstop 0 100p

* fine0 sampled mid-cycle, from the load edge at 50 ns on
let ones = 0
let missing = 0
let k = 0
dowhile k < ncycles
  let when = 60n + k * tref
  let level = -1
  meas tran level find v(fine0) at=$&when > /dev/null
  if level < -0.5
    let missing = missing + 1
  end
  if level > vdd / 2
    let ones = ones + 1
  end
  let k = k + 1
end

* integer part of fine and coarse at the last sample
let fine_int = 0
let weight = 32
foreach bit fine5 fine4 fine3 fine2 fine1
  let level = -1
  meas tran level find v($bit) at=$&when > /dev/null
  if level < -0.5
    let missing = missing + 1
  end
  if level > vdd / 2
    let fine_int = fine_int + weight
  end
  let weight = weight / 2
end
let coarse_out = 0
let weight = 128
foreach bit coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
  let level = -1
  meas tran level find v($bit) at=$&when > /dev/null
  if level < -0.5
    let missing = missing + 1
  end
  if level > vdd / 2
    let coarse_out = coarse_out + weight
  end
  let weight = weight / 2
end

let expected = ncycles * frac_code / 262144
let cosim_ok = 0
if missing = 0 & abs(ones - expected) <= 1 & abs(fine_int - fine_code) < 0.5 & abs(coarse_out - coarse_code) < 0.5
  let cosim_ok = 1
end
echo dither_ones = $&ones
echo dither_expected = $&expected
echo coarse_out = $&coarse_out
echo fine_int_out = $&fine_int
echo missing_samples = $&missing
echo cosim_ok = $&cosim_ok
* all outputs still at 0 V means the image did not load
if coarse_out = 0 & fine_int = 0 & ones = 0
  echo Error: no output from the logic image at the given path
end
.endc

.end
