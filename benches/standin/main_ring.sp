* main_ring stand-in: phase integrator, frequency fitted to v(ictl_p) in one band
.subckt main_ring vdd vss ictl_p ictl_n band3 band2 band1 band0 en outp outn
.param f0=600e6 v0=0.6 k1=-1.5e9 k2=0

* The loop bench fits f0, k1 and k2 from three osc runs of the transistor ring
* at the run's band and centering code. The band pins are not read.
bf f vss v = min(max({f0} + {k1}*(v(ictl_p)-{v0}) + {k2}*pow(v(ictl_p)-{v0}, 2), {0.5*f0}), {1.5*f0})
cphi phi vss 1
bphi vss phi i = (v(en)>0.6) ? v(f) : -v(phi)*1e9
bp o1 vss v = v(vdd)/2*(1+tanh(8*sin(6.283185307*v(phi))))
bn o2 vss v = v(vdd)/2*(1-tanh(8*sin(6.283185307*v(phi))))
rp o1 outp 1k
rn o2 outn 1k
cp outp vss 5f
cn outn vss 5f

* starvers of the three stages, so the V-to-I sees its real load
bmid mid vss v = v(vdd)/2
XMps mid ictl_p vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=72 $ three stages of 24
XMns mid ictl_n vss vss sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=72 $ three stages of 24
.ends main_ring
