* pfd stand-in
.subckt pfd vdd vss ref fb rst vbp up dn upb dnb lead wide wide_ns=0.5
aadc [ref fb rst] [dref dfb drst] adc
apull one pull
aff1 one dref NULL rstup dup NULL ff
aff2 one dfb NULL rstdn ddn NULL ff
aand [dup ddn] both and200
aor1 [both drst] rstup or0
aor2 [both drst] rstdn or0
alead dfb dref NULL drst dlead NULL ff
aor3 [dup ddn] x or0
ax x xd buf500
ainv x xb inv0
awide xd xb NULL drst dwide NULL ff
adac [dup ddn dlead dwide] [up dn lead wide] dac
ainv2 dup dupb inv0
ainv3 ddn ddnb inv0
adac2 [dupb ddnb] [upb dnb] dac
.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model pull d_pullup(load=0)
.model ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
.model and200 d_and(rise_delay=170p fall_delay=170p)
.model or0 d_or(rise_delay=1p fall_delay=1p)
.model inv0 d_inverter(rise_delay=1p fall_delay=1p)
.model buf500 d_buffer(rise_delay=500p fall_delay=500p)
.ends pfd
