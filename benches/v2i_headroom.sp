* v2i headroom: saturation margins (vds - vdsat) of the pair, tails, copy, cascodes and DAC
.include corner.spice
.include cells.spice

.param center=1024 vrest=0.012 rsrc=1k
.param vdiff_max=0.42 vdiff_step=0.02

vdd vdd 0 {vdd}
vbias_en bias_ens 0 {vdd}
rbias_en bias_ens bias_en {rsrc}
xbias vdd 0 bias_en ib_iring ib_vcdl ib_v2i ib_pgen ib_buf ib_pfd bias

* code and input difference, as in the v2i deck
vcode code 0 {center}
vd diff 0 0
.func bitof(value, weight) {vdd*(floor(value/weight + 1e-6) - 2*floor(value/(2*weight) + 1e-6))}
bce10 ce10s 0 v={bitof(v(code), 1024)}
bce9 ce9s 0 v={bitof(v(code), 512)}
bce8 ce8s 0 v={bitof(v(code), 256)}
bce7 ce7s 0 v={bitof(v(code), 128)}
bce6 ce6s 0 v={bitof(v(code), 64)}
bce5 ce5s 0 v={bitof(v(code), 32)}
bce4 ce4s 0 v={bitof(v(code), 16)}
bce3 ce3s 0 v={bitof(v(code), 8)}
bce2 ce2s 0 v={bitof(v(code), 4)}
bce1 ce1s 0 v={bitof(v(code), 2)}
bce0 ce0s 0 v={bitof(v(code), 1)}
rce10 ce10s center10 {rsrc}
rce9 ce9s center9 {rsrc}
rce8 ce8s center8 {rsrc}
rce7 ce7s center7 {rsrc}
rce6 ce6s center6 {rsrc}
rce5 ce5s center5 {rsrc}
rce4 ce4s center4 {rsrc}
rce3 ce3s center3 {rsrc}
rce2 ce2s center2 {rsrc}
rce1 ce1s center1 {rsrc}
rce0 ce0s center0 {rsrc}
binp inps 0 v={vrest + max(v(diff), 0)}
binn inns 0 v={vrest + max(-v(diff), 0)}
rinp inps inp 50k
rinn inns inn 50k

xv2i vdd 0 ib_v2i inp inn
+ center10 center9 center8 center7 center6 center5 center4 center3 center2 center1 center0
+ ictl_p ictl_n v2i

* starving devices of the three ring stages, drains held mid-rail
xlp dp ictl_p vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=72
xln dn ictl_n 0 0 sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u m=72
vmp dp 0 {vdd/2}
vmn vdd dn {vdd/2}

* other bias consumers as diode loads
xl_iring ib_iring ib_iring vdd vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl_vcdl ib_vcdl ib_vcdl vdd vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl_pgen ib_pgen ib_pgen vdd vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl_buf ib_buf ib_buf vdd vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

.csparam vdiff_max={vdiff_max} vdiff_step={vdiff_step}

.control
set num_threads=1
save all
save @n.xv2i.xmp1.nsg13_lv_pmos[vsat] @n.xv2i.xmp2.nsg13_lv_pmos[vsat]
save @n.xv2i.xmpt1.nsg13_lv_pmos[vsat] @n.xv2i.xmpt2.nsg13_lv_pmos[vsat]
save @n.xv2i.xmnm.nsg13_lv_nmos[vsat] @n.xv2i.xmnmc.nsg13_lv_nmos[vsat]

* margins over the whole PFD2 span at mid code
dc vd -$&vdiff_max $&vdiff_max $&vdiff_step
let m_p1 = @n.xv2i.xmp1.nsg13_lv_pmos[vsat]*1e3
let m_p2 = @n.xv2i.xmp2.nsg13_lv_pmos[vsat]*1e3
let m_t1 = @n.xv2i.xmpt1.nsg13_lv_pmos[vsat]*1e3
let m_t2 = @n.xv2i.xmpt2.nsg13_lv_pmos[vsat]*1e3
let m_nm = @n.xv2i.xmnm.nsg13_lv_nmos[vsat]*1e3
let m_nmc = @n.xv2i.xmnmc.nsg13_lv_nmos[vsat]*1e3
let i_ua = i(vmp)*1e6
let pair_margin_mv = vecmin(m_p1)
let pair_margin2_mv = vecmin(m_p2)
let tail_margin_mv = vecmin(m_t1)
let tail_margin2_mv = vecmin(m_t2)
let copy_margin_mv = vecmin(m_nm)
let cascode_margin_mv = vecmin(m_nmc)
let i_lo_ua = i_ua[0]
let i_hi_ua = i_ua[length(i_ua)-1]
let i_zero_ua = i_ua[floor(length(i_ua)/2)]
print pair_margin_mv pair_margin2_mv tail_margin_mv tail_margin2_mv copy_margin_mv cascode_margin_mv i_lo_ua i_zero_ua i_hi_ua

* DAC cascode, units, floor and reference at the code ends
save all
save @n.xv2i.xmcas.nsg13_lv_nmos[vsat] @n.xv2i.xmc10.nsg13_lv_nmos[vsat] @n.xv2i.xmnf.nsg13_lv_nmos[vsat]
save @n.xv2i.xmpr.nsg13_lv_pmos[vsat] @n.xv2i.xmcr.nsg13_lv_nmos[vsat] @n.xv2i.xmnr.nsg13_lv_nmos[vsat]
alter vcode dc=2047
op
let dac_2047_mv = v(xv2i.dac)*1e3
let vcas_2047_mv = v(xv2i.vcas)*1e3
let ictlp_2047_mv = v(ictl_p)*1e3
let i_2047_ua = i(vmp)*1e6
let mcas_2047_mv = @n.xv2i.xmcas.nsg13_lv_nmos[vsat]*1e3
let unit_2047_mv = @n.xv2i.xmc10.nsg13_lv_nmos[vsat]*1e3
let floor_2047_mv = @n.xv2i.xmnf.nsg13_lv_nmos[vsat]*1e3
let ref_src_mv = @n.xv2i.xmpr.nsg13_lv_pmos[vsat]*1e3
let ref_cas_mv = @n.xv2i.xmcr.nsg13_lv_nmos[vsat]*1e3
let ref_unit_mv = @n.xv2i.xmnr.nsg13_lv_nmos[vsat]*1e3
let ref_drain_mv = v(xv2i.nrd)*1e3
print dac_2047_mv vcas_2047_mv ictlp_2047_mv i_2047_ua mcas_2047_mv unit_2047_mv floor_2047_mv
print ref_src_mv ref_cas_mv ref_unit_mv ref_drain_mv

alter vcode dc=1024
op
let dac_1024_mv = v(xv2i.dac)*1e3
let i_1024_ua = i(vmp)*1e6
let mcas_1024_mv = @n.xv2i.xmcas.nsg13_lv_nmos[vsat]*1e3
print dac_1024_mv i_1024_ua mcas_1024_mv

alter vcode dc=0
op
let dac_0_mv = v(xv2i.dac)*1e3
let i_0_ua = i(vmp)*1e6
let mcas_0_mv = @n.xv2i.xmcas.nsg13_lv_nmos[vsat]*1e3
print dac_0_mv i_0_ua mcas_0_mv
.endc
.end
