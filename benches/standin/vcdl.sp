* vcdl stand-in: ten slew-limited inverting stages
.subckt vcdl vdd vss ib trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 su sd in out
.param rd=0.5 tstage=2n
btrim t vss v = (v(trim7)>0.6)*128+(v(trim6)>0.6)*64+(v(trim5)>0.6)*32+(v(trim4)>0.6)*16
+ +(v(trim3)>0.6)*8+(v(trim2)>0.6)*4+(v(trim1)>0.6)*2+(v(trim0)>0.6)
bspeed s vss v = (1+0.6*(v(t)-128)/256)*(1+{rd}*(v(su)-v(sd))/v(vdd))
.subckt stage a y s vdd vss
cy y vss 1p
ry y vss 100meg
by vss y i = 1p*v(s)*(0.6/{tstage})*tanh(((v(a)<0.6)*1.2-v(y))/0.02)
.ends stage
x1 in n1 s vdd vss stage
x2 n1 n2 s vdd vss stage
x3 n2 n3 s vdd vss stage
x4 n3 n4 s vdd vss stage
x5 n4 n5 s vdd vss stage
x6 n5 n6 s vdd vss stage
x7 n6 n7 s vdd vss stage
x8 n7 n8 s vdd vss stage
x9 n8 n9 s vdd vss stage
x10 n9 n10 s vdd vss stage
bo o vss v = v(vdd)/2*(1+tanh(20*(v(n10)-0.6)))
ro o out 1k
co out vss 10f
.ends vcdl
