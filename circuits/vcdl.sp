* voltage-controlled delay line
.subckt vcdl vdd vss ib trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 fine5 fine4 fine3 fine2 fine1 fine0 su sd in out

* reference and base
XPref ib ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=30 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DAC unit, 0.33 uA each
XPbase nb ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=194 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 60 % of mid current

* coarse bits
* Switch width follows the bit weight so that every leg sees the same drain
* voltage. With equal switches the MSB came out 3 LSB short.
XPc7 dc7 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight
XSc7 nb trim7 dc7 vss sg13_lv_nmos w=7.68u l=0.13u m=2 as=2.611p ad=2.611p ps=16.04u pd=16.04u
XPc6 dc6 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSc6 nb trim6 dc6 vss sg13_lv_nmos w=7.68u l=0.13u as=2.611p ad=2.611p ps=16.04u pd=16.04u
XPc5 dc5 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSc5 nb trim5 dc5 vss sg13_lv_nmos w=3.84u l=0.13u as=1.306p ad=1.306p ps=8.36u pd=8.36u
XPc4 dc4 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSc4 nb trim4 dc4 vss sg13_lv_nmos w=1.92u l=0.13u as=0.6528p ad=0.6528p ps=4.52u pd=4.52u
XPc3 dc3 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSc3 nb trim3 dc3 vss sg13_lv_nmos w=0.96u l=0.13u as=0.3264p ad=0.3264p ps=2.6u pd=2.6u
XPc2 dc2 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSc2 nb trim2 dc2 vss sg13_lv_nmos w=0.48u l=0.13u as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
XPc1 dc1 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSc1 nb trim1 dc1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPc0 dc0 ib vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSc0 nb trim0 dc0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* fine bits
* Each fine leg is a unit group whose source is the fine bit itself. A low bit
* turns it on and takes its current from nb, so the switching charge comes
* from the code driver and not from the bias.
XPfc nf ib vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one coarse unit
XNfd nf nf vss vss sg13_lv_nmos w=0.5u l=2u m=39 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fine step 1/32 of coarse step
XNf5 nb nf fine5 vss sg13_lv_nmos w=0.5u l=2u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNf4 nb nf fine4 vss sg13_lv_nmos w=0.5u l=2u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNf3 nb nf fine3 vss sg13_lv_nmos w=0.5u l=2u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNf2 nb nf fine2 vss sg13_lv_nmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNf1 nb nf fine1 vss sg13_lv_nmos w=0.5u l=2u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNf0 nb nf fine0 vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage bias
XNnb nb nb vss vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:1 with stage legs
XNmp pb nb vss vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPpb pb pb vdd vdd sg13_lv_pmos w=7.333u l=0.5u m=3 as=2.493p ad=2.493p ps=15.35u pd=15.35u $ 1:1 with stage legs

* steering switches
* sd opens a switch above 0.9 of every starver and su closes one to a second
* starver pair of the same size, so both signs move the same share of the
* stage current and the starvers' gates and sources never swing. Each acts only while
* the other is low, so overlapping su and sd cancel exactly.
XPsn sdn sd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNsn sdn sd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPun sun0 su vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNun sun0 su vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sd only
XPra psd sd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPra2 psd sun0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNra psd sd na vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNra2 na sun0 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPrb nsd psd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNrb nsd psd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* su only
XPrc sun su vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPrc2 sun sdn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNrc sun su nc vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNrc2 nc sdn vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPrd psu sun vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNrd psu sun vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* line
* 9 ring stages and one inverter, so the line does not invert.
* stage 1
XNi1 s1 in xn1 vss sg13_lv_nmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 2x ring width, room for su current
XPi1 s1 in xp1 vdd sg13_lv_pmos w=6u l=0.26u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNt1 xn1 psd zn1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ opens while sd
XNl1 zn1 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u $ 0.9 of the nb diode, stops while sd
XNk1 xn1 nb vss vss sg13_lv_nmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 0.1, keeps running
XNs1 xn1 psu yn1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNu1 yn1 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u $ 0.9, same as the stopping part
XPt1 xp1 nsd zp1 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPl1 zp1 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XPk1 xp1 pb vdd vdd sg13_lv_pmos w=2.2u l=0.5u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XPs1 xp1 sun yp1 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPu1 yp1 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XC1 s1 vss cap_cmim w=12.9u l=12.9u $ sets the stage delay

* stage 2
XNi2 s2 s1 xn2 vss sg13_lv_nmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPi2 s2 s1 xp2 vdd sg13_lv_pmos w=6u l=0.26u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNt2 xn2 psd zn2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNl2 zn2 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XNk2 xn2 nb vss vss sg13_lv_nmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNs2 xn2 psu yn2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNu2 yn2 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XPt2 xp2 nsd zp2 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPl2 zp2 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XPk2 xp2 pb vdd vdd sg13_lv_pmos w=2.2u l=0.5u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XPs2 xp2 sun yp2 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPu2 yp2 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XC2 s2 vss cap_cmim w=12.9u l=12.9u

* stage 3
XNi3 s3 s2 xn3 vss sg13_lv_nmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPi3 s3 s2 xp3 vdd sg13_lv_pmos w=6u l=0.26u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNt3 xn3 psd zn3 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNl3 zn3 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XNk3 xn3 nb vss vss sg13_lv_nmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNs3 xn3 psu yn3 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNu3 yn3 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XPt3 xp3 nsd zp3 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPl3 zp3 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XPk3 xp3 pb vdd vdd sg13_lv_pmos w=2.2u l=0.5u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XPs3 xp3 sun yp3 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPu3 yp3 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XC3 s3 vss cap_cmim w=12.9u l=12.9u

* stage 4
XNi4 s4 s3 xn4 vss sg13_lv_nmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPi4 s4 s3 xp4 vdd sg13_lv_pmos w=6u l=0.26u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNt4 xn4 psd zn4 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNl4 zn4 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XNk4 xn4 nb vss vss sg13_lv_nmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNs4 xn4 psu yn4 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNu4 yn4 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XPt4 xp4 nsd zp4 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPl4 zp4 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XPk4 xp4 pb vdd vdd sg13_lv_pmos w=2.2u l=0.5u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XPs4 xp4 sun yp4 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPu4 yp4 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XC4 s4 vss cap_cmim w=12.9u l=12.9u

* stage 5
XNi5 s5 s4 xn5 vss sg13_lv_nmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPi5 s5 s4 xp5 vdd sg13_lv_pmos w=6u l=0.26u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNt5 xn5 psd zn5 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNl5 zn5 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XNk5 xn5 nb vss vss sg13_lv_nmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNs5 xn5 psu yn5 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNu5 yn5 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XPt5 xp5 nsd zp5 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPl5 zp5 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XPk5 xp5 pb vdd vdd sg13_lv_pmos w=2.2u l=0.5u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XPs5 xp5 sun yp5 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPu5 yp5 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XC5 s5 vss cap_cmim w=12.9u l=12.9u

* stage 6
XNi6 s6 s5 xn6 vss sg13_lv_nmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPi6 s6 s5 xp6 vdd sg13_lv_pmos w=6u l=0.26u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNt6 xn6 psd zn6 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNl6 zn6 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XNk6 xn6 nb vss vss sg13_lv_nmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNs6 xn6 psu yn6 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNu6 yn6 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XPt6 xp6 nsd zp6 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPl6 zp6 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XPk6 xp6 pb vdd vdd sg13_lv_pmos w=2.2u l=0.5u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XPs6 xp6 sun yp6 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPu6 yp6 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XC6 s6 vss cap_cmim w=12.9u l=12.9u

* stage 7
XNi7 s7 s6 xn7 vss sg13_lv_nmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPi7 s7 s6 xp7 vdd sg13_lv_pmos w=6u l=0.26u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNt7 xn7 psd zn7 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNl7 zn7 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XNk7 xn7 nb vss vss sg13_lv_nmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNs7 xn7 psu yn7 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNu7 yn7 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XPt7 xp7 nsd zp7 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPl7 zp7 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XPk7 xp7 pb vdd vdd sg13_lv_pmos w=2.2u l=0.5u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XPs7 xp7 sun yp7 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPu7 yp7 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XC7 s7 vss cap_cmim w=12.9u l=12.9u

* stage 8
XNi8 s8 s7 xn8 vss sg13_lv_nmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPi8 s8 s7 xp8 vdd sg13_lv_pmos w=6u l=0.26u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNt8 xn8 psd zn8 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNl8 zn8 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XNk8 xn8 nb vss vss sg13_lv_nmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNs8 xn8 psu yn8 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNu8 yn8 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XPt8 xp8 nsd zp8 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPl8 zp8 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XPk8 xp8 pb vdd vdd sg13_lv_pmos w=2.2u l=0.5u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XPs8 xp8 sun yp8 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPu8 yp8 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XC8 s8 vss cap_cmim w=12.9u l=12.9u

* stage 9
XNi9 s9 s8 xn9 vss sg13_lv_nmos w=6u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPi9 s9 s8 xp9 vdd sg13_lv_pmos w=6u l=0.26u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNt9 xn9 psd zn9 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNl9 zn9 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XNk9 xn9 nb vss vss sg13_lv_nmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNs9 xn9 psu yn9 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNu9 yn9 nb vss vss sg13_lv_nmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XPt9 xp9 nsd zp9 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPl9 zp9 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XPk9 xp9 pb vdd vdd sg13_lv_pmos w=2.2u l=0.5u as=0.748p ad=0.748p ps=5.08u pd=5.08u
XPs9 xp9 sun yp9 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPu9 yp9 pb vdd vdd sg13_lv_pmos w=6.6u l=0.5u m=3 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XC9 s9 vss cap_cmim w=12.9u l=12.9u

* output buffer
XNob out s9 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPob out s9 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
Cw_ib ib vss 10f $ wire
Cw_dc7 dc7 vss 1f $ wire
Cw_dc6 dc6 vss 1f $ wire
Cw_dc5 dc5 vss 1f $ wire
Cw_dc4 dc4 vss 1f $ wire
Cw_dc3 dc3 vss 1f $ wire
Cw_dc2 dc2 vss 1f $ wire
Cw_dc1 dc1 vss 1f $ wire
Cw_dc0 dc0 vss 1f $ wire
Cw_nf nf vss 3f $ wire
Cw_nb nb vss 10f $ wire
Cw_pb pb vss 10f $ wire
Cw_psd psd vss 10f $ wire
Cw_nsd nsd vss 10f $ wire
Cw_sun sun vss 10f $ wire
Cw_psu psu vss 10f $ wire
Cw_sdn sdn vss 2f $ wire
Cw_sun0 sun0 vss 2f $ wire
Cw_na na vss 1f $ wire
Cw_nc nc vss 1f $ wire
Cw_xn1 xn1 vss 2f $ wire
Cw_xp1 xp1 vss 2f $ wire
Cw_s1 s1 vss 5f $ wire
Cw_yn1 yn1 vss 1f $ wire
Cw_zn1 zn1 vss 1f $ wire
Cw_zp1 zp1 vss 1f $ wire
Cw_yp1 yp1 vss 1f $ wire
Cw_xn2 xn2 vss 2f $ wire
Cw_xp2 xp2 vss 2f $ wire
Cw_s2 s2 vss 5f $ wire
Cw_yn2 yn2 vss 1f $ wire
Cw_zn2 zn2 vss 1f $ wire
Cw_zp2 zp2 vss 1f $ wire
Cw_yp2 yp2 vss 1f $ wire
Cw_xn3 xn3 vss 2f $ wire
Cw_xp3 xp3 vss 2f $ wire
Cw_s3 s3 vss 5f $ wire
Cw_yn3 yn3 vss 1f $ wire
Cw_zn3 zn3 vss 1f $ wire
Cw_zp3 zp3 vss 1f $ wire
Cw_yp3 yp3 vss 1f $ wire
Cw_xn4 xn4 vss 2f $ wire
Cw_xp4 xp4 vss 2f $ wire
Cw_s4 s4 vss 5f $ wire
Cw_yn4 yn4 vss 1f $ wire
Cw_zn4 zn4 vss 1f $ wire
Cw_zp4 zp4 vss 1f $ wire
Cw_yp4 yp4 vss 1f $ wire
Cw_xn5 xn5 vss 2f $ wire
Cw_xp5 xp5 vss 2f $ wire
Cw_s5 s5 vss 5f $ wire
Cw_yn5 yn5 vss 1f $ wire
Cw_zn5 zn5 vss 1f $ wire
Cw_zp5 zp5 vss 1f $ wire
Cw_yp5 yp5 vss 1f $ wire
Cw_xn6 xn6 vss 2f $ wire
Cw_xp6 xp6 vss 2f $ wire
Cw_s6 s6 vss 5f $ wire
Cw_yn6 yn6 vss 1f $ wire
Cw_zn6 zn6 vss 1f $ wire
Cw_zp6 zp6 vss 1f $ wire
Cw_yp6 yp6 vss 1f $ wire
Cw_xn7 xn7 vss 2f $ wire
Cw_xp7 xp7 vss 2f $ wire
Cw_s7 s7 vss 5f $ wire
Cw_yn7 yn7 vss 1f $ wire
Cw_zn7 zn7 vss 1f $ wire
Cw_zp7 zp7 vss 1f $ wire
Cw_yp7 yp7 vss 1f $ wire
Cw_xn8 xn8 vss 2f $ wire
Cw_xp8 xp8 vss 2f $ wire
Cw_s8 s8 vss 5f $ wire
Cw_yn8 yn8 vss 1f $ wire
Cw_zn8 zn8 vss 1f $ wire
Cw_zp8 zp8 vss 1f $ wire
Cw_yp8 yp8 vss 1f $ wire
Cw_xn9 xn9 vss 2f $ wire
Cw_xp9 xp9 vss 2f $ wire
Cw_s9 s9 vss 5f $ wire
Cw_yn9 yn9 vss 1f $ wire
Cw_zn9 zn9 vss 1f $ wire
Cw_zp9 zp9 vss 1f $ wire
Cw_yp9 yp9 vss 1f $ wire
Cw_out out vss 3f $ wire
.ends
