* ripple_filter stand-in: three plain RC sections
.subckt ripple_filter vdd vss in out
r1 in a 30k
c1 a vss 390f
r2 a b 30k
c2 b vss 390f
r3 b out 30k
c3 out vss 390f
.ends ripple_filter
