* divider stand-in: fixed ratio from a parameter, counting starts when rst falls
.subckt divider vdd vss clk ratio3 ratio2 ratio1 ratio0 rst step out
.param nratio=12
aadc [clk rst] [dclk drst] adc
ainv drst nrst inv0
aand [dclk nrst] gclk and0
adiv gclk dout div
adac [dout] [out] dac
.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model inv0 d_inverter(rise_delay=1p fall_delay=1p)
.model and0 d_and(rise_delay=1p fall_delay=1p)
.model div d_fdiv(div_factor={nratio} high_cycles={nratio/2} i_count=0 rise_delay=50p fall_delay=50p)
.ends divider
