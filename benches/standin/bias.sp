* bias stand-in
.subckt bias vdd vss en ib_iring ib_vcdl ib_v2i ib_pgen ib_buf ib_pfd
iiring ib_iring vss 10u
ivcdl ib_vcdl vss 10u
iv2i ib_v2i vss 10u
ipgen ib_pgen vss 10u
ibuf ib_buf vss 10u
ipfd ib_pfd vss 10u
xdpfd ib_pfd ib_pfd vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends bias
