* bias start-up from enable with the supply up, ring and line sinks against their settled currents
.include corner.spice
.include cells.spice

.param rsrc=1k ten=1u tedge=1n
.param tstop=1m tmax=0.2u

* supply up, enable stepped as the sequencer drives bias_en
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en_src 0 dc 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren en_src en {rsrc}

xbias vdd 0 en ib_iring ib_vcdl ib_v2i ib_pgen ib_buf ib_pfd bias

* loads: input diodes of ring, line, V-to-I, pulse generator and buffer, and
* the mirror gates behind the ring and line diodes
vm_iring vload l_iring 0
vm_vcdl vload l_vcdl 0
vm_v2i vload l_v2i 0
vm_pgen vload l_pgen 0
vm_buf vload l_buf 0
xd_iring ib_iring ib_iring l_iring l_iring sg13_lv_pmos w=0.5u l=2u m=30 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg_iring vload ib_iring vload vload sg13_lv_pmos w=0.5u l=2u m=520 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd_vcdl ib_vcdl ib_vcdl l_vcdl l_vcdl sg13_lv_pmos w=0.5u l=2u m=30 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg_vcdl vload ib_vcdl vload vload sg13_lv_pmos w=0.5u l=2u m=520 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd_v2i ib_v2i ib_v2i l_v2i l_v2i sg13_lv_pmos w=4u l=2u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xg_v2i vload ib_v2i vload vload sg13_lv_pmos w=4u l=2u m=20 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xd_pgen ib_pgen ib_pgen l_pgen l_pgen sg13_lv_pmos w=2u l=4u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_buf ib_buf ib_buf l_buf l_buf sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

.csparam tstop={tstop} tmax={tmax} ten={ten} vsupply={vdd}

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled currents with the bias on
alter ven dc = $&vsupply
op
let settled_iring = i(vm_iring)
let settled_vcdl = i(vm_vcdl)
let settled_iring_ua = settled_iring*1e6
let settled_vcdl_ua = settled_vcdl*1e6
print settled_iring_ua settled_vcdl_ua
alter ven dc = 0

* Drained: every node starts at 0 V with the supply up, as shortly after
* power-up.
tran $&tmax $&tstop 0 $&tmax uic
let time_ns = (time - ten)*1e9
let ring = i(vm_iring)/op1.settled_iring
let line = i(vm_vcdl)/op1.settled_vcdl
wrdata start_drained.txt time_ns ring line
let drained_end_ring = ring[length(ring)-1]
print drained_end_ring

* From the operating point with the bias off, as after a long off time
tran $&tmax $&tstop 0 $&tmax
let time_ns = (time - ten)*1e9
let ring = i(vm_iring)/op1.settled_iring
let line = i(vm_vcdl)/op1.settled_vcdl
wrdata start_off.txt time_ns ring line
let off_end_ring = ring[length(ring)-1]
print off_end_ring
quit 0
.endc
.end
