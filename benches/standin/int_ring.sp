* int_ring stand-in: phase integrator, first rising edge half a period after run
.subckt int_ring vdd vss ib trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 su sd gear hold run out
.param f0=50e6 ri={1/60}
btrim t vss v = (v(trim7)>0.6)*128+(v(trim6)>0.6)*64+(v(trim5)>0.6)*32+(v(trim4)>0.6)*16
+ +(v(trim3)>0.6)*8+(v(trim2)>0.6)*4+(v(trim1)>0.6)*2+(v(trim0)>0.6)
bfine fi vss v = (v(fine5)>0.6)*32+(v(fine4)>0.6)*16+(v(fine3)>0.6)*8+(v(fine2)>0.6)*4
+ +(v(fine1)>0.6)*2+(v(fine0)>0.6)
bf f vss v = {f0}*(1+0.6*(v(t)-128)/256+0.6/256/32*(v(fi)-32))
+ *(1+{ri}*(1+(v(gear)>0.6))*(v(hold)<0.6)*((v(su)-v(sd))/v(vdd)))
cphi phi vss 1
bphi vss phi i = (v(run)>0.6) ? v(f) : -v(phi)*1e9
bout o vss v = v(vdd)/2*(1-tanh(8*sin(6.283185307*v(phi))))
ro o out 1k
co out vss 10f
.ends int_ring
