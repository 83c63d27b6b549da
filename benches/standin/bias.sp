* bias stand-in
.subckt bias vdd vss en ib_iring ib_vcdl ib_v2i ib_pgen ib_buf
iiring ib_iring vss 10u
ivcdl ib_vcdl vss 10u
iv2i ib_v2i vss 10u
ipgen ib_pgen vss 10u
ibuf ib_buf vss 10u
.ends bias
