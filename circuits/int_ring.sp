* integrating ring
.subckt int_ring vdd vss ib trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 fine5 fine4 fine3 fine2 fine1 fine0 su sd gear run out

* reference
XPref ib ib vdd vdd sg13_lv_pmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long L for matching
XPcopy nref ib vdd vdd sg13_lv_pmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNref nref nref vss vss sg13_lv_nmos w=0.5u l=2u m=30 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DAC unit, 0.33 uA each

* base leg
XNbase dbase nref vss vss sg13_lv_nmos w=0.5u l=2u m=194 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 60 % of mid current
XSbase pb vdd dbase vss sg13_lv_nmos w=7.76u l=0.13u m=3 as=2.638p ad=2.638p ps=16.2u pd=16.2u $ same drop as bits

* coarse bits
* Switch width follows the bit weight so that every leg sees the same drain
* voltage. With equal switches the MSB came out 3 LSB short.
XNc7 dc7 nref vss vss sg13_lv_nmos w=0.5u l=2u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight
XSc7 pb trim7 dc7 vss sg13_lv_nmos w=7.68u l=0.13u m=2 as=2.611p ad=2.611p ps=16.04u pd=16.04u
XNc6 dc6 nref vss vss sg13_lv_nmos w=0.5u l=2u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSc6 pb trim6 dc6 vss sg13_lv_nmos w=7.68u l=0.13u as=2.611p ad=2.611p ps=16.04u pd=16.04u
XNc5 dc5 nref vss vss sg13_lv_nmos w=0.5u l=2u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSc5 pb trim5 dc5 vss sg13_lv_nmos w=3.84u l=0.13u as=1.306p ad=1.306p ps=8.36u pd=8.36u
XNc4 dc4 nref vss vss sg13_lv_nmos w=0.5u l=2u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSc4 pb trim4 dc4 vss sg13_lv_nmos w=1.92u l=0.13u as=0.6528p ad=0.6528p ps=4.52u pd=4.52u
XNc3 dc3 nref vss vss sg13_lv_nmos w=0.5u l=2u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSc3 pb trim3 dc3 vss sg13_lv_nmos w=0.96u l=0.13u as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
XNc2 dc2 nref vss vss sg13_lv_nmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSc2 pb trim2 dc2 vss sg13_lv_nmos w=0.48u l=0.13u as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
XNc1 dc1 nref vss vss sg13_lv_nmos w=0.5u l=2u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSc1 pb trim1 dc1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNc0 dc0 nref vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSc0 pb trim0 dc0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* fine reference
* One coarse unit is split 32 ways by equal PMOS units. The fine legs steer
* into pb while their bit is low, so a rising code still speeds the ring up.
XNfr pf nref vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one coarse unit
XPfr pf pf vdd vdd sg13_lv_pmos w=0.5u l=1u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fine bits
XPf5 df5 pf vdd vdd sg13_lv_pmos w=0.5u l=1u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1/32 coarse unit per LSB
XSf5 pd fine5 df5 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, little charge to inject
XSfb5 pb fineb5 df5 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPf4 df4 pf vdd vdd sg13_lv_pmos w=0.5u l=1u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSf4 pd fine4 df4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, little charge to inject
XSfb4 pb fineb4 df4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPf3 df3 pf vdd vdd sg13_lv_pmos w=0.5u l=1u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSf3 pd fine3 df3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, little charge to inject
XSfb3 pb fineb3 df3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPf2 df2 pf vdd vdd sg13_lv_pmos w=0.5u l=1u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSf2 pd fine2 df2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, little charge to inject
XSfb2 pb fineb2 df2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPf1 df1 pf vdd vdd sg13_lv_pmos w=0.5u l=1u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSf1 pd fine1 df1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, little charge to inject
XSfb1 pb fineb1 df1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPf0 df0 pf vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSf0 pd fine0 df0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, little charge to inject
XSfb0 pb fineb0 df0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* fine bit complements
XNifb5 fineb5 fine5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XPifb5 fineb5 fine5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNifb4 fineb4 fine4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPifb4 fineb4 fine4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNifb3 fineb3 fine3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPifb3 fineb3 fine3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNifb2 fineb2 fine2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPifb2 fineb2 fine2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNifb1 fineb1 fine1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPifb1 fineb1 fine1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNifb0 fineb0 fine0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPifb0 fineb0 fine0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dump diode
* Off fine and steering legs are switched here rather than opened, so their
* drain nodes stay near pb and a toggle moves almost no charge.
XNdump dd nref vss vss sg13_lv_nmos w=0.5u l=2u m=60 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSdump pd vdd dd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPdump pd pd vdd vdd sg13_lv_pmos w=8.25u l=1u as=2.805p ad=2.805p ps=17.18u pd=17.18u $ scaled to sit at V(pb)

* stage bias
XPpb pb pb vdd vdd sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u $ 1:1 with stage legs
XPmn nb pb vdd vdd sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u
XNnb nb nb vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:1 with stage legs

* steering legs
* Each leg is 1/60 of the stage current, taken from the trimmed bias so that
* r_I stays a fixed share across trim and corners.
XNisub sub su vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPisub sub su vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNisdb sdb sd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPisdb sdb sd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNsu dsu nb vss vss sg13_lv_nmos w=0.97u l=3u as=0.3298p ad=0.3298p ps=2.62u pd=2.62u $ 1/60 after mirror loss
XSsu pb su dsu vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ transmission gate, pb is mid-rail
XTsu pb sub dsu vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSsub pd sub dsu vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTsub pd su dsu vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPsd dsd pb vdd vdd sg13_lv_pmos w=2.45u l=3u as=0.833p ad=0.833p ps=5.58u pd=5.58u $ 1/60 after mirror loss
XSsd dsd sd pb vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTsd dsd sdb pb vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSsdb dsd sdb pd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTsdb dsd sd pd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNsug esug nb vss vss sg13_lv_nmos w=0.97u l=3u as=0.3298p ad=0.3298p ps=2.62u pd=2.62u $ 1/60 after mirror loss
XEsug dsug gear esug vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gear enable
XSsug pb su dsug vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTsug pb sub dsug vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSsubg pd sub dsug vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTsubg pd su dsug vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPsdg esdg pb vdd vdd sg13_lv_pmos w=2.45u l=3u as=0.833p ad=0.833p ps=5.58u pd=5.58u $ 1/60 after mirror loss
XEsdg esdg gear dsdg vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gear enable
XSsdg dsdg sd pb vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTsdg dsdg sdb pb vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSsdbg dsdg sdb pd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTsdbg dsdg sd pd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* run delay
* A fast run edge starts stage 1 sooner than a ring edge would. This starved
* stage adds the missing part of a stage delay, so it tracks the trimmed current.
XNrd rdl run xrn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPrd rdl run xrp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNrds xrn nb vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half stage current
XPrds xrp pb vdd vdd sg13_lv_pmos w=7.333u l=1u m=3 as=2.493p ad=2.493p ps=15.35u pd=15.35u
XNrdb runs rdl vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPrdb runs rdl vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ring
* stage 1
XNi1 r1 s5 xn1 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNr1 s1 runs r1 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ wide, small drop
XPr1 s1 runs vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds stop state
XPi1 s1 s5 xp1 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2x min L for flicker
XNl1 xn1 nb vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as nb diode
XPl1 xp1 pb vdd vdd sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u $ same as pb diode
XC1 s1 vss cap_cmim w=14.24u l=14.24u $ sets 2 ns a stage

* stage 2
XNi2 s2 s1 xn2 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPi2 s2 s1 xp2 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNl2 xn2 nb vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPl2 xp2 pb vdd vdd sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u
XC2 s2 vss cap_cmim w=14.24u l=14.24u

* stage 3
XNi3 s3 s2 xn3 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPi3 s3 s2 xp3 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNl3 xn3 nb vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPl3 xp3 pb vdd vdd sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u
XC3 s3 vss cap_cmim w=14.24u l=14.24u

* stage 4
XNi4 s4 s3 xn4 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPi4 s4 s3 xp4 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNl4 xn4 nb vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPl4 xp4 pb vdd vdd sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u
XC4 s4 vss cap_cmim w=14.24u l=14.24u

* stage 5
XNi5 s5 s4 xn5 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPi5 s5 s4 xp5 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNl5 xn5 nb vss vss sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPl5 xp5 pb vdd vdd sg13_lv_pmos w=8.8u l=1u m=5 as=2.992p ad=2.992p ps=18.28u pd=18.28u
XC5 s5 vss cap_cmim w=14.24u l=14.24u

* output buffer
XNob1 o1 s5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, slow input ramp
XPob1 o1 s5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNob2 o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPob2 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNob3 out o2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPob3 out o2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
Cw_ib ib vss 5f $ wire
Cw_nref nref vss 5f $ wire
Cw_dbase dbase vss 2f $ wire
Cw_dc7 dc7 vss 1f $ wire
Cw_dc6 dc6 vss 1f $ wire
Cw_dc5 dc5 vss 1f $ wire
Cw_dc4 dc4 vss 1f $ wire
Cw_dc3 dc3 vss 1f $ wire
Cw_dc2 dc2 vss 1f $ wire
Cw_dc1 dc1 vss 1f $ wire
Cw_dc0 dc0 vss 1f $ wire
Cw_pf pf vss 3f $ wire
Cw_df5 df5 vss 1f $ wire
Cw_df4 df4 vss 1f $ wire
Cw_df3 df3 vss 1f $ wire
Cw_df2 df2 vss 1f $ wire
Cw_df1 df1 vss 1f $ wire
Cw_df0 df0 vss 1f $ wire
Cw_fineb5 fineb5 vss 1f $ wire
Cw_fineb4 fineb4 vss 1f $ wire
Cw_fineb3 fineb3 vss 1f $ wire
Cw_fineb2 fineb2 vss 1f $ wire
Cw_fineb1 fineb1 vss 1f $ wire
Cw_fineb0 fineb0 vss 1f $ wire
Cw_dd dd vss 1f $ wire
Cw_pd pd vss 3f $ wire
Cw_nb nb vss 10f $ wire
Cw_pb pb vss 10f $ wire
Cw_sub sub vss 1f $ wire
Cw_sdb sdb vss 1f $ wire
Cw_dsu dsu vss 1f $ wire
Cw_dsd dsd vss 1f $ wire
Cw_esug esug vss 1f $ wire
Cw_dsug dsug vss 1f $ wire
Cw_esdg esdg vss 1f $ wire
Cw_dsdg dsdg vss 1f $ wire
Cw_rdl rdl vss 1f $ wire
Cw_xrn xrn vss 1f $ wire
Cw_xrp xrp vss 1f $ wire
Cw_runs runs vss 2f $ wire
Cw_r1 r1 vss 1f $ wire
Cw_xn1 xn1 vss 2f $ wire
Cw_xp1 xp1 vss 2f $ wire
Cw_s1 s1 vss 5f $ wire
Cw_xn2 xn2 vss 2f $ wire
Cw_xp2 xp2 vss 2f $ wire
Cw_s2 s2 vss 5f $ wire
Cw_xn3 xn3 vss 2f $ wire
Cw_xp3 xp3 vss 2f $ wire
Cw_s3 s3 vss 5f $ wire
Cw_xn4 xn4 vss 2f $ wire
Cw_xp4 xp4 vss 2f $ wire
Cw_s4 s4 vss 5f $ wire
Cw_xn5 xn5 vss 2f $ wire
Cw_xp5 xp5 vss 2f $ wire
Cw_s5 s5 vss 5f $ wire
Cw_o1 o1 vss 1f $ wire
Cw_o2 o2 vss 1f $ wire
Cw_out out vss 5f $ wire
.ends
