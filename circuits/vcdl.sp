* voltage-controlled delay line
.subckt vcdl vdd vss ib trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 fine5 fine4 fine3 fine2 fine1 fine0 su sd in out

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

* steering drivers
XNisub sub su vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives ten PMOS switches
XPisub sub su vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNisui sui sub vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPisui sui sub vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNisdb sdb sd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPisdb sdb sd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNisdi sdi sdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPisdi sdi sdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line
* Same stage as the ring, with its starving legs split in three. Main and sd
* legs carry the ring current, su adds half of it and sd removes half.
* stage 1
XNi1 s1 in xn1 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 2x min L for flicker
XPi1 s1 in xp1 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNlm1 xn1 nb vss vss sg13_lv_nmos w=6.72u l=1u as=2.285p ad=2.285p ps=14.12u pd=14.12u $ shares of the ring starver
XPlm1 xp1 pb vdd vdd sg13_lv_pmos w=9.24u l=1u m=2 as=3.142p ad=3.142p ps=19.16u pd=19.16u
XNsd1 xdn1 sdb xn1 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u $ leg switch
XNld1 xdn1 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsd1 xdp1 sdi xp1 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPld1 xdp1 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XNsu1 xun1 sui xn1 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNlu1 xun1 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsu1 xup1 sub xp1 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPlu1 xup1 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XC1 s1 vss cap_cmim w=14.24u l=14.24u $ sets 2 ns a stage

* stage 2
XNi2 s2 s1 xn2 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPi2 s2 s1 xp2 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNlm2 xn2 nb vss vss sg13_lv_nmos w=6.72u l=1u as=2.285p ad=2.285p ps=14.12u pd=14.12u
XPlm2 xp2 pb vdd vdd sg13_lv_pmos w=9.24u l=1u m=2 as=3.142p ad=3.142p ps=19.16u pd=19.16u
XNsd2 xdn2 sdb xn2 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNld2 xdn2 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsd2 xdp2 sdi xp2 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPld2 xdp2 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XNsu2 xun2 sui xn2 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNlu2 xun2 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsu2 xup2 sub xp2 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPlu2 xup2 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XC2 s2 vss cap_cmim w=14.24u l=14.24u

* stage 3
XNi3 s3 s2 xn3 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPi3 s3 s2 xp3 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNlm3 xn3 nb vss vss sg13_lv_nmos w=6.72u l=1u as=2.285p ad=2.285p ps=14.12u pd=14.12u
XPlm3 xp3 pb vdd vdd sg13_lv_pmos w=9.24u l=1u m=2 as=3.142p ad=3.142p ps=19.16u pd=19.16u
XNsd3 xdn3 sdb xn3 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNld3 xdn3 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsd3 xdp3 sdi xp3 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPld3 xdp3 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XNsu3 xun3 sui xn3 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNlu3 xun3 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsu3 xup3 sub xp3 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPlu3 xup3 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XC3 s3 vss cap_cmim w=14.24u l=14.24u

* stage 4
XNi4 s4 s3 xn4 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPi4 s4 s3 xp4 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNlm4 xn4 nb vss vss sg13_lv_nmos w=6.72u l=1u as=2.285p ad=2.285p ps=14.12u pd=14.12u
XPlm4 xp4 pb vdd vdd sg13_lv_pmos w=9.24u l=1u m=2 as=3.142p ad=3.142p ps=19.16u pd=19.16u
XNsd4 xdn4 sdb xn4 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNld4 xdn4 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsd4 xdp4 sdi xp4 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPld4 xdp4 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XNsu4 xun4 sui xn4 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNlu4 xun4 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsu4 xup4 sub xp4 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPlu4 xup4 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XC4 s4 vss cap_cmim w=14.24u l=14.24u

* stage 5
XNi5 s5 s4 xn5 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPi5 s5 s4 xp5 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNlm5 xn5 nb vss vss sg13_lv_nmos w=6.72u l=1u as=2.285p ad=2.285p ps=14.12u pd=14.12u
XPlm5 xp5 pb vdd vdd sg13_lv_pmos w=9.24u l=1u m=2 as=3.142p ad=3.142p ps=19.16u pd=19.16u
XNsd5 xdn5 sdb xn5 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNld5 xdn5 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsd5 xdp5 sdi xp5 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPld5 xdp5 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XNsu5 xun5 sui xn5 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNlu5 xun5 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsu5 xup5 sub xp5 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPlu5 xup5 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XC5 s5 vss cap_cmim w=14.24u l=14.24u

* stage 6
XNi6 s6 s5 xn6 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPi6 s6 s5 xp6 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNlm6 xn6 nb vss vss sg13_lv_nmos w=6.72u l=1u as=2.285p ad=2.285p ps=14.12u pd=14.12u
XPlm6 xp6 pb vdd vdd sg13_lv_pmos w=9.24u l=1u m=2 as=3.142p ad=3.142p ps=19.16u pd=19.16u
XNsd6 xdn6 sdb xn6 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNld6 xdn6 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsd6 xdp6 sdi xp6 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPld6 xdp6 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XNsu6 xun6 sui xn6 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNlu6 xun6 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsu6 xup6 sub xp6 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPlu6 xup6 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XC6 s6 vss cap_cmim w=14.24u l=14.24u

* stage 7
XNi7 s7 s6 xn7 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPi7 s7 s6 xp7 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNlm7 xn7 nb vss vss sg13_lv_nmos w=6.72u l=1u as=2.285p ad=2.285p ps=14.12u pd=14.12u
XPlm7 xp7 pb vdd vdd sg13_lv_pmos w=9.24u l=1u m=2 as=3.142p ad=3.142p ps=19.16u pd=19.16u
XNsd7 xdn7 sdb xn7 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNld7 xdn7 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsd7 xdp7 sdi xp7 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPld7 xdp7 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XNsu7 xun7 sui xn7 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNlu7 xun7 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsu7 xup7 sub xp7 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPlu7 xup7 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XC7 s7 vss cap_cmim w=14.24u l=14.24u

* stage 8
XNi8 s8 s7 xn8 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPi8 s8 s7 xp8 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNlm8 xn8 nb vss vss sg13_lv_nmos w=6.72u l=1u as=2.285p ad=2.285p ps=14.12u pd=14.12u
XPlm8 xp8 pb vdd vdd sg13_lv_pmos w=9.24u l=1u m=2 as=3.142p ad=3.142p ps=19.16u pd=19.16u
XNsd8 xdn8 sdb xn8 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNld8 xdn8 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsd8 xdp8 sdi xp8 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPld8 xdp8 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XNsu8 xun8 sui xn8 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNlu8 xun8 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsu8 xup8 sub xp8 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPlu8 xup8 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XC8 s8 vss cap_cmim w=14.24u l=14.24u

* stage 9
XNi9 s9 s8 xn9 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPi9 s9 s8 xp9 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNlm9 xn9 nb vss vss sg13_lv_nmos w=6.72u l=1u as=2.285p ad=2.285p ps=14.12u pd=14.12u
XPlm9 xp9 pb vdd vdd sg13_lv_pmos w=9.24u l=1u m=2 as=3.142p ad=3.142p ps=19.16u pd=19.16u
XNsd9 xdn9 sdb xn9 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNld9 xdn9 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsd9 xdp9 sdi xp9 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPld9 xdp9 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XNsu9 xun9 sui xn9 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNlu9 xun9 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsu9 xup9 sub xp9 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPlu9 xup9 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XC9 s9 vss cap_cmim w=14.24u l=14.24u

* stage 10
XNi10 s10 s9 xn10 vss sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPi10 s10 s9 xp10 vdd sg13_lv_pmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNlm10 xn10 nb vss vss sg13_lv_nmos w=6.72u l=1u as=2.285p ad=2.285p ps=14.12u pd=14.12u
XPlm10 xp10 pb vdd vdd sg13_lv_pmos w=9.24u l=1u m=2 as=3.142p ad=3.142p ps=19.16u pd=19.16u
XNsd10 xdn10 sdb xn10 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNld10 xdn10 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsd10 xdp10 sdi xp10 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPld10 xdp10 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XNsu10 xun10 sui xn10 vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u
XNlu10 xun10 nb vss vss sg13_lv_nmos w=9.28u l=1u as=3.155p ad=3.155p ps=19.24u pd=19.24u
XPsu10 xup10 sub xp10 vdd sg13_lv_pmos w=8.7u l=0.13u as=2.958p ad=2.958p ps=18.08u pd=18.08u
XPlu10 xup10 pb vdd vdd sg13_lv_pmos w=8.507u l=1u m=3 as=2.892p ad=2.892p ps=17.69u pd=17.69u
XC10 s10 vss cap_cmim w=14.24u l=14.24u

* output buffer
XNob1 o1 s10 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, slow input ramp
XPob1 o1 s10 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNob2 out o1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPob2 out o1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
Cw_sub sub vss 10f $ wire
Cw_sui sui vss 10f $ wire
Cw_sdb sdb vss 10f $ wire
Cw_sdi sdi vss 10f $ wire
Cw_xdn1 xdn1 vss 1f $ wire
Cw_xdp1 xdp1 vss 1f $ wire
Cw_xun1 xun1 vss 1f $ wire
Cw_xup1 xup1 vss 1f $ wire
Cw_xn1 xn1 vss 2f $ wire
Cw_xp1 xp1 vss 2f $ wire
Cw_s1 s1 vss 5f $ wire
Cw_xdn2 xdn2 vss 1f $ wire
Cw_xdp2 xdp2 vss 1f $ wire
Cw_xun2 xun2 vss 1f $ wire
Cw_xup2 xup2 vss 1f $ wire
Cw_xn2 xn2 vss 2f $ wire
Cw_xp2 xp2 vss 2f $ wire
Cw_s2 s2 vss 5f $ wire
Cw_xdn3 xdn3 vss 1f $ wire
Cw_xdp3 xdp3 vss 1f $ wire
Cw_xun3 xun3 vss 1f $ wire
Cw_xup3 xup3 vss 1f $ wire
Cw_xn3 xn3 vss 2f $ wire
Cw_xp3 xp3 vss 2f $ wire
Cw_s3 s3 vss 5f $ wire
Cw_xdn4 xdn4 vss 1f $ wire
Cw_xdp4 xdp4 vss 1f $ wire
Cw_xun4 xun4 vss 1f $ wire
Cw_xup4 xup4 vss 1f $ wire
Cw_xn4 xn4 vss 2f $ wire
Cw_xp4 xp4 vss 2f $ wire
Cw_s4 s4 vss 5f $ wire
Cw_xdn5 xdn5 vss 1f $ wire
Cw_xdp5 xdp5 vss 1f $ wire
Cw_xun5 xun5 vss 1f $ wire
Cw_xup5 xup5 vss 1f $ wire
Cw_xn5 xn5 vss 2f $ wire
Cw_xp5 xp5 vss 2f $ wire
Cw_s5 s5 vss 5f $ wire
Cw_xdn6 xdn6 vss 1f $ wire
Cw_xdp6 xdp6 vss 1f $ wire
Cw_xun6 xun6 vss 1f $ wire
Cw_xup6 xup6 vss 1f $ wire
Cw_xn6 xn6 vss 2f $ wire
Cw_xp6 xp6 vss 2f $ wire
Cw_s6 s6 vss 5f $ wire
Cw_xdn7 xdn7 vss 1f $ wire
Cw_xdp7 xdp7 vss 1f $ wire
Cw_xun7 xun7 vss 1f $ wire
Cw_xup7 xup7 vss 1f $ wire
Cw_xn7 xn7 vss 2f $ wire
Cw_xp7 xp7 vss 2f $ wire
Cw_s7 s7 vss 5f $ wire
Cw_xdn8 xdn8 vss 1f $ wire
Cw_xdp8 xdp8 vss 1f $ wire
Cw_xun8 xun8 vss 1f $ wire
Cw_xup8 xup8 vss 1f $ wire
Cw_xn8 xn8 vss 2f $ wire
Cw_xp8 xp8 vss 2f $ wire
Cw_s8 s8 vss 5f $ wire
Cw_xdn9 xdn9 vss 1f $ wire
Cw_xdp9 xdp9 vss 1f $ wire
Cw_xun9 xun9 vss 1f $ wire
Cw_xup9 xup9 vss 1f $ wire
Cw_xn9 xn9 vss 2f $ wire
Cw_xp9 xp9 vss 2f $ wire
Cw_s9 s9 vss 5f $ wire
Cw_xdn10 xdn10 vss 1f $ wire
Cw_xdp10 xdp10 vss 1f $ wire
Cw_xun10 xun10 vss 1f $ wire
Cw_xup10 xup10 vss 1f $ wire
Cw_xn10 xn10 vss 2f $ wire
Cw_xp10 xp10 vss 2f $ wire
Cw_s10 s10 vss 5f $ wire
Cw_o1 o1 vss 1f $ wire
Cw_out out vss 3f $ wire
.ends
