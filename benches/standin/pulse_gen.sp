* pulse_gen stand-in: charge during the input pulse, discharge 8/(code+1) times faster after it
.subckt pulse_gen vdd vss up dn code2 code1 code0 ib su sd sub sdb
.param cs=1p i0=100u
bk k vss v = (v(code2)>0.6)*4+(v(code1)>0.6)*2+(v(code0)>0.6)*1
cu cu vss {cs}
bu vss cu i = (v(up)>0.6) ? {i0} : ((v(cu)>1m) ? -{i0}*8/(v(k)+1) : -v(cu)*1e-3)
cd cd vss {cs}
bd vss cd i = (v(dn)>0.6) ? {i0} : ((v(cd)>1m) ? -{i0}*8/(v(k)+1) : -v(cd)*1e-3)
bsu su1 vss v = ((v(cu)>1m) && (v(up)<0.6)) ? v(vdd) : 0
bsd sd1 vss v = ((v(cd)>1m) && (v(dn)<0.6)) ? v(vdd) : 0
rsu su1 su 1k
rsd sd1 sd 1k
csu su vss 10f
csd sd vss 10f
bsub sub vss v = v(vdd)-v(su)
bsdb sdb vss v = v(vdd)-v(sd)
.ends pulse_gen
