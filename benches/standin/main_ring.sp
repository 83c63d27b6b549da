* main_ring stand-in: phase integrator, bands of equal ratio
.subckt main_ring vdd vss ictl_p ictl_n band3 band2 band1 band0 en outp outn
.param fmid=600e6 step=1.075 kv={0.125/0.42} bandmid=8
bb b vss v = (v(band3)>0.6)*8+(v(band2)>0.6)*4+(v(band1)>0.6)*2+(v(band0)>0.6)
bf f vss v = {fmid}*pow({step},v(b)-{bandmid})*(1+{kv}*v(ictl_p))
cphi phi vss 1
bphi vss phi i = (v(en)>0.6) ? v(f) : -v(phi)*1e9
bp o1 vss v = v(vdd)/2*(1+tanh(8*sin(6.283185307*v(phi))))
bn o2 vss v = v(vdd)/2*(1-tanh(8*sin(6.283185307*v(phi))))
rp o1 outp 1k
rn o2 outn 1k
cp outp vss 5f
cn outn vss 5f
.ends main_ring
