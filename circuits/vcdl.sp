* voltage-controlled delay line
.subckt vcdl vdd vss ib trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 fine5 fine4 fine3 fine2 fine1 fine0 su sd in out

* reference and base
XPref ib ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=30 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ DAC unit, 0.33 uA each
XPbase nb ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=194 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 60 % of mid current

* coarse bits
* Switch width follows the bit weight so that every leg sees the same drain
* voltage. With equal switches the MSB came out 3 LSB short.
XPc7 dc7 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight
XSc7 nb trim7 dc7 vss sg13_lv_nmos w=7.68u l=0.13u m=2 as=2.611p ad=2.611p ps=16.04u pd=16.04u $ 0.12 um per unit, 128 units in two fingers
XPc6 dc6 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight, 64 units
XSc6 nb trim6 dc6 vss sg13_lv_nmos w=7.68u l=0.13u as=2.611p ad=2.611p ps=16.04u pd=16.04u $ 0.12 um per unit, 64 units
XPc5 dc5 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight, 32 units
XSc5 nb trim5 dc5 vss sg13_lv_nmos w=3.84u l=0.13u as=1.306p ad=1.306p ps=8.36u pd=8.36u $ 0.12 um per unit, 32 units
XPc4 dc4 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight, 16 units
XSc4 nb trim4 dc4 vss sg13_lv_nmos w=1.92u l=0.13u as=0.6528p ad=0.6528p ps=4.52u pd=4.52u $ 0.12 um per unit, 16 units
XPc3 dc3 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight, 8 units
XSc3 nb trim3 dc3 vss sg13_lv_nmos w=0.96u l=0.13u as=0.3264p ad=0.3264p ps=2.6u pd=2.6u $ 0.12 um per unit, 8 units
XPc2 dc2 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight, 4 units
XSc2 nb trim2 dc2 vss sg13_lv_nmos w=0.48u l=0.13u as=0.1632p ad=0.1632p ps=1.64u pd=1.64u $ 0.12 um per unit, 4 units
XPc1 dc1 ib vdd vdd sg13_lv_pmos w=0.5u l=2u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight, 2 units
XSc1 nb trim1 dc1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum width 0.3 um
XPc0 dc0 ib vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ binary weight, one unit
XSc0 nb trim0 dc0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum width 0.3 um

* fine bits
* Each fine leg is a unit group whose source is the fine bit itself. A low bit
* turns it on and takes its current from nb, so the switching charge comes
* from the code driver and not from the bias.
XPfc nf ib vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one coarse unit
XNfd nf nf vss vss sg13_lv_nmos w=0.5u l=2u m=39 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fine step 1/32 of coarse step
XNf5 nb nf fine5 vss sg13_lv_nmos w=0.5u l=2u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 32 fine units
XNf4 nb nf fine4 vss sg13_lv_nmos w=0.5u l=2u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 16 fine units
XNf3 nb nf fine3 vss sg13_lv_nmos w=0.5u l=2u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 8 fine units
XNf2 nb nf fine2 vss sg13_lv_nmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 4 fine units
XNf1 nb nf fine1 vss sg13_lv_nmos w=0.5u l=2u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2 fine units
XNf0 nb nf fine0 vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one fine unit, the LSB

* stage bias
XNnb nb nb vss vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:1 with stage legs
XNmp pb nb vss vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as Nnb, copies nb into pb
XPpb pb pb vdd vdd sg13_lv_pmos w=7.333u l=0.5u m=3 as=2.493p ad=2.493p ps=15.35u pd=15.35u $ 1:1 with stage legs

* steering switches
* sd opens a switch above 0.95 of every starver and su closes one to a second
* starver pair of 0.92, so the starvers' gates and sources never swing. The su
* pair is the smaller one because added current also overcomes the opposing
* device's crowbar current, so equal pairs read su up to 10 % above sd at fast. Each acts only
* while the other is low, so overlapping su and sd cancel exactly.
XPsn sdn sd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ local inverter, 2:1 for even edges
XNsn sdn sd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives only two NAND gates
XPun sun0 su vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ local inverter, 2:1 for even edges
XNun sun0 su vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives only two NAND gates

* sd only
XPra psd sd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND, drives the nine Nt gates
XPra2 psd sun0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as Pra
XNra psd sd na vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ series pair, 1.5x Pra
XNra2 na sun0 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as Nra
XPrb nsd psd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the nine Pt gates
XNrb nsd psd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half Prb

* su only
XPrc sun su vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND, drives the nine Ps gates
XPrc2 sun sdn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as Prc
XNrc sun su nc vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ series pair, 1.5x Prc
XNrc2 nc sdn vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as Nrc
XPrd psu sun vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the nine Ns gates
XNrd psu sun vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half Prd

* line
* 9 ring stages and one inverter, so the line does not invert.
* stage 1
XNi1 s1 in xn1 vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ short and twice the ring width, so it passes the su current at slow
XPi1 s1 in xp1 vdd sg13_lv_pmos w=5u l=0.13u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ short, as Ni1; a wider PMOS gave su too much at fast
XNt1 xn1 psd zn1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ opens while sd
XNl1 zn1 nb vss vss sg13_lv_nmos w=7.6u l=0.5u as=2.584p ad=2.584p ps=15.88u pd=15.88u $ 0.95 of the nb diode, stops while sd
XNk1 xn1 nb vss vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 0.05, keeps running
XNs1 xn1 psu yn1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ su switch, as Nt1
XNu1 yn1 nb vss vss sg13_lv_nmos w=7.36u l=0.5u as=2.502p ad=2.502p ps=15.4u pd=15.4u $ 0.92, the su pair
XPt1 xp1 nsd zp1 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ sd switch, twice Nt1
XPl1 zp1 pb vdd vdd sg13_lv_pmos w=6.96u l=0.5u m=3 as=2.366p ad=2.366p ps=14.6u pd=14.6u $ 0.95 of the pb diode, stops while sd
XPk1 xp1 pb vdd vdd sg13_lv_pmos w=1.1u l=0.5u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ 0.05, keeps running
XPs1 xp1 sun yp1 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ su switch, as Pt1
XPu1 yp1 pb vdd vdd sg13_lv_pmos w=6.75u l=0.5u m=3 as=2.295p ad=2.295p ps=14.18u pd=14.18u $ 0.92, as Nu1
XC1 s1 vss cap_cmim w=13.5u l=13.5u $ sets the stage delay, centres D/T over the corners

* stage 2
XNi2 s2 s1 xn2 vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as stage 1
XPi2 s2 s1 xp2 vdd sg13_lv_pmos w=5u l=0.13u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as stage 1
XNt2 xn2 psd zn2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNl2 zn2 nb vss vss sg13_lv_nmos w=7.6u l=0.5u as=2.584p ad=2.584p ps=15.88u pd=15.88u $ as stage 1
XNk2 xn2 nb vss vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as stage 1
XNs2 xn2 psu yn2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNu2 yn2 nb vss vss sg13_lv_nmos w=7.36u l=0.5u as=2.502p ad=2.502p ps=15.4u pd=15.4u $ as stage 1
XPt2 xp2 nsd zp2 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPl2 zp2 pb vdd vdd sg13_lv_pmos w=6.96u l=0.5u m=3 as=2.366p ad=2.366p ps=14.6u pd=14.6u $ as stage 1
XPk2 xp2 pb vdd vdd sg13_lv_pmos w=1.1u l=0.5u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ as stage 1
XPs2 xp2 sun yp2 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPu2 yp2 pb vdd vdd sg13_lv_pmos w=6.75u l=0.5u m=3 as=2.295p ad=2.295p ps=14.18u pd=14.18u $ as stage 1
XC2 s2 vss cap_cmim w=13.5u l=13.5u $ as stage 1

* stage 3
XNi3 s3 s2 xn3 vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as stage 1
XPi3 s3 s2 xp3 vdd sg13_lv_pmos w=5u l=0.13u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as stage 1
XNt3 xn3 psd zn3 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNl3 zn3 nb vss vss sg13_lv_nmos w=7.6u l=0.5u as=2.584p ad=2.584p ps=15.88u pd=15.88u $ as stage 1
XNk3 xn3 nb vss vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as stage 1
XNs3 xn3 psu yn3 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNu3 yn3 nb vss vss sg13_lv_nmos w=7.36u l=0.5u as=2.502p ad=2.502p ps=15.4u pd=15.4u $ as stage 1
XPt3 xp3 nsd zp3 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPl3 zp3 pb vdd vdd sg13_lv_pmos w=6.96u l=0.5u m=3 as=2.366p ad=2.366p ps=14.6u pd=14.6u $ as stage 1
XPk3 xp3 pb vdd vdd sg13_lv_pmos w=1.1u l=0.5u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ as stage 1
XPs3 xp3 sun yp3 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPu3 yp3 pb vdd vdd sg13_lv_pmos w=6.75u l=0.5u m=3 as=2.295p ad=2.295p ps=14.18u pd=14.18u $ as stage 1
XC3 s3 vss cap_cmim w=13.5u l=13.5u $ as stage 1

* stage 4
XNi4 s4 s3 xn4 vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as stage 1
XPi4 s4 s3 xp4 vdd sg13_lv_pmos w=5u l=0.13u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as stage 1
XNt4 xn4 psd zn4 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNl4 zn4 nb vss vss sg13_lv_nmos w=7.6u l=0.5u as=2.584p ad=2.584p ps=15.88u pd=15.88u $ as stage 1
XNk4 xn4 nb vss vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as stage 1
XNs4 xn4 psu yn4 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNu4 yn4 nb vss vss sg13_lv_nmos w=7.36u l=0.5u as=2.502p ad=2.502p ps=15.4u pd=15.4u $ as stage 1
XPt4 xp4 nsd zp4 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPl4 zp4 pb vdd vdd sg13_lv_pmos w=6.96u l=0.5u m=3 as=2.366p ad=2.366p ps=14.6u pd=14.6u $ as stage 1
XPk4 xp4 pb vdd vdd sg13_lv_pmos w=1.1u l=0.5u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ as stage 1
XPs4 xp4 sun yp4 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPu4 yp4 pb vdd vdd sg13_lv_pmos w=6.75u l=0.5u m=3 as=2.295p ad=2.295p ps=14.18u pd=14.18u $ as stage 1
XC4 s4 vss cap_cmim w=13.5u l=13.5u $ as stage 1

* stage 5
XNi5 s5 s4 xn5 vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as stage 1
XPi5 s5 s4 xp5 vdd sg13_lv_pmos w=5u l=0.13u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as stage 1
XNt5 xn5 psd zn5 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNl5 zn5 nb vss vss sg13_lv_nmos w=7.6u l=0.5u as=2.584p ad=2.584p ps=15.88u pd=15.88u $ as stage 1
XNk5 xn5 nb vss vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as stage 1
XNs5 xn5 psu yn5 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNu5 yn5 nb vss vss sg13_lv_nmos w=7.36u l=0.5u as=2.502p ad=2.502p ps=15.4u pd=15.4u $ as stage 1
XPt5 xp5 nsd zp5 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPl5 zp5 pb vdd vdd sg13_lv_pmos w=6.96u l=0.5u m=3 as=2.366p ad=2.366p ps=14.6u pd=14.6u $ as stage 1
XPk5 xp5 pb vdd vdd sg13_lv_pmos w=1.1u l=0.5u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ as stage 1
XPs5 xp5 sun yp5 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPu5 yp5 pb vdd vdd sg13_lv_pmos w=6.75u l=0.5u m=3 as=2.295p ad=2.295p ps=14.18u pd=14.18u $ as stage 1
XC5 s5 vss cap_cmim w=13.5u l=13.5u $ as stage 1

* stage 6
XNi6 s6 s5 xn6 vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as stage 1
XPi6 s6 s5 xp6 vdd sg13_lv_pmos w=5u l=0.13u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as stage 1
XNt6 xn6 psd zn6 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNl6 zn6 nb vss vss sg13_lv_nmos w=7.6u l=0.5u as=2.584p ad=2.584p ps=15.88u pd=15.88u $ as stage 1
XNk6 xn6 nb vss vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as stage 1
XNs6 xn6 psu yn6 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNu6 yn6 nb vss vss sg13_lv_nmos w=7.36u l=0.5u as=2.502p ad=2.502p ps=15.4u pd=15.4u $ as stage 1
XPt6 xp6 nsd zp6 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPl6 zp6 pb vdd vdd sg13_lv_pmos w=6.96u l=0.5u m=3 as=2.366p ad=2.366p ps=14.6u pd=14.6u $ as stage 1
XPk6 xp6 pb vdd vdd sg13_lv_pmos w=1.1u l=0.5u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ as stage 1
XPs6 xp6 sun yp6 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPu6 yp6 pb vdd vdd sg13_lv_pmos w=6.75u l=0.5u m=3 as=2.295p ad=2.295p ps=14.18u pd=14.18u $ as stage 1
XC6 s6 vss cap_cmim w=13.5u l=13.5u $ as stage 1

* stage 7
XNi7 s7 s6 xn7 vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as stage 1
XPi7 s7 s6 xp7 vdd sg13_lv_pmos w=5u l=0.13u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as stage 1
XNt7 xn7 psd zn7 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNl7 zn7 nb vss vss sg13_lv_nmos w=7.6u l=0.5u as=2.584p ad=2.584p ps=15.88u pd=15.88u $ as stage 1
XNk7 xn7 nb vss vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as stage 1
XNs7 xn7 psu yn7 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNu7 yn7 nb vss vss sg13_lv_nmos w=7.36u l=0.5u as=2.502p ad=2.502p ps=15.4u pd=15.4u $ as stage 1
XPt7 xp7 nsd zp7 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPl7 zp7 pb vdd vdd sg13_lv_pmos w=6.96u l=0.5u m=3 as=2.366p ad=2.366p ps=14.6u pd=14.6u $ as stage 1
XPk7 xp7 pb vdd vdd sg13_lv_pmos w=1.1u l=0.5u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ as stage 1
XPs7 xp7 sun yp7 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPu7 yp7 pb vdd vdd sg13_lv_pmos w=6.75u l=0.5u m=3 as=2.295p ad=2.295p ps=14.18u pd=14.18u $ as stage 1
XC7 s7 vss cap_cmim w=13.5u l=13.5u $ as stage 1

* stage 8
XNi8 s8 s7 xn8 vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as stage 1
XPi8 s8 s7 xp8 vdd sg13_lv_pmos w=5u l=0.13u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as stage 1
XNt8 xn8 psd zn8 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNl8 zn8 nb vss vss sg13_lv_nmos w=7.6u l=0.5u as=2.584p ad=2.584p ps=15.88u pd=15.88u $ as stage 1
XNk8 xn8 nb vss vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as stage 1
XNs8 xn8 psu yn8 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNu8 yn8 nb vss vss sg13_lv_nmos w=7.36u l=0.5u as=2.502p ad=2.502p ps=15.4u pd=15.4u $ as stage 1
XPt8 xp8 nsd zp8 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPl8 zp8 pb vdd vdd sg13_lv_pmos w=6.96u l=0.5u m=3 as=2.366p ad=2.366p ps=14.6u pd=14.6u $ as stage 1
XPk8 xp8 pb vdd vdd sg13_lv_pmos w=1.1u l=0.5u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ as stage 1
XPs8 xp8 sun yp8 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPu8 yp8 pb vdd vdd sg13_lv_pmos w=6.75u l=0.5u m=3 as=2.295p ad=2.295p ps=14.18u pd=14.18u $ as stage 1
XC8 s8 vss cap_cmim w=13.5u l=13.5u $ as stage 1

* stage 9
XNi9 s9 s8 xn9 vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as stage 1
XPi9 s9 s8 xp9 vdd sg13_lv_pmos w=5u l=0.13u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as stage 1
XNt9 xn9 psd zn9 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNl9 zn9 nb vss vss sg13_lv_nmos w=7.6u l=0.5u as=2.584p ad=2.584p ps=15.88u pd=15.88u $ as stage 1
XNk9 xn9 nb vss vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as stage 1
XNs9 xn9 psu yn9 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as stage 1
XNu9 yn9 nb vss vss sg13_lv_nmos w=7.36u l=0.5u as=2.502p ad=2.502p ps=15.4u pd=15.4u $ as stage 1
XPt9 xp9 nsd zp9 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPl9 zp9 pb vdd vdd sg13_lv_pmos w=6.96u l=0.5u m=3 as=2.366p ad=2.366p ps=14.6u pd=14.6u $ as stage 1
XPk9 xp9 pb vdd vdd sg13_lv_pmos w=1.1u l=0.5u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ as stage 1
XPs9 xp9 sun yp9 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as stage 1
XPu9 yp9 pb vdd vdd sg13_lv_pmos w=6.75u l=0.5u m=3 as=2.295p ad=2.295p ps=14.18u pd=14.18u $ as stage 1
XC9 s9 vss cap_cmim w=13.5u l=13.5u $ as stage 1

* output buffer
XNob out s9 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives only the PFD2 input
XPob out s9 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice Nob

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
