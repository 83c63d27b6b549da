* pulse width amplifier, k_s from 3.5 to 9 over the code, output capped at 7 ns
.subckt pulse_gen vdd vss up dn code2 code1 code0 ib su sd sub sdb

* bias
XPib ib ib vdd vdd sg13_lv_pmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA a finger from the 10 uA sink
XPn vn ib vdd vdd sg13_lv_pmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA into the unit diode
XNn vn vn vss vss sg13_lv_nmos w=0.5u l=4u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.3125 uA units, long so that the legs stay out of weak inversion
XPc vcas ib vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA
XNc vcas vcas vss vss sg13_lv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak diode, leaves about 0.2 V on the legs under the cascodes
XPcap vdd ib vdd vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ about 0.5 pF, holds ib against the switching kicks
Cw_ib ib vss 5f $ wire
Cw_vcas vcas vss 5f $ wire
Cw_vn vn vss 10f $ wire

* code to thermometer
* t1 to t7 are high for code 1 to 7 and above; t4 is code2 itself
XPo1 o1 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR3 stack, static
XPo2 o2 code1 o1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPo3 t1b code2 o2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNo1 t1b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNo2 t1b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNo3 t1b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPq1 q1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR2
XPq2 t2b code2 q1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNq1 t2b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNq2 t2b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPa1 a1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ AOI21, code2 or (code1 and code0)
XPa2 a1 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPa3 t3b code2 a1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNa1 t3b code1 a2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa2 a2 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNa3 t3b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPb1 t5b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ OAI21, code2 and (code1 or code0)
XPb2 b1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPb3 t5b code0 b1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNb1 t5b code2 b2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb2 b2 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb3 b2 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPe1 t6b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND2
XPe2 t6b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNe1 t6b code1 e1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNe2 e1 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPf1 t7b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND3
XPf2 t7b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPf3 t7b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNf1 t7b code0 f1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNf2 f1 code1 f2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNf3 f2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPi1 t1 t1b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverters to the leg switches
XNi1 t1 t1b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPi2 t2 t2b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNi2 t2 t2b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPi3 t3 t3b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNi3 t3 t3b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPi5 t5 t5b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNi5 t5 t5b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPi6 t6 t6b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNi6 t6 t6b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPi7 t7 t7b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNi7 t7 t7b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw_o1 o1 vss 0.5f $ wire
Cw_o2 o2 vss 0.5f $ wire
Cw_q1 q1 vss 0.5f $ wire
Cw_a1 a1 vss 0.5f $ wire
Cw_a2 a2 vss 0.5f $ wire
Cw_b1 b1 vss 0.5f $ wire
Cw_b2 b2 vss 0.5f $ wire
Cw_e1 e1 vss 0.5f $ wire
Cw_f1 f1 vss 0.5f $ wire
Cw_f2 f2 vss 0.5f $ wire
Cw_t1b t1b vss 1f $ wire
Cw_t2b t2b vss 1f $ wire
Cw_t3b t3b vss 1f $ wire
Cw_t5b t5b vss 1f $ wire
Cw_t6b t6b vss 1f $ wire
Cw_t7b t7b vss 1f $ wire
Cw_t1 t1 vss 3f $ wire
Cw_t2 t2 vss 3f $ wire
Cw_t3 t3 vss 3f $ wire
Cw_t5 t5 vss 3f $ wire
Cw_t6 t6 vss 3f $ wire
Cw_t7 t7 vss 3f $ wire

* Each channel works on a self-referenced ramp. While busy, the ramp is pulled
* down by M units during the input and charged by 16 units throughout, and busy
* ends when its own comparator sees the ramp back where it started, so the
* output lasts M/16 times the input and the comparator delay drops out. Two
* charge-neutral kicks, one from the inverted input and one from busy, hold the
* ramp 0.1 V below the trip while the input is high and lift it clear of the
* trip between pulses.

* up discharge, 56 to 143 units by code
XNu0 tapu vn vss vss sg13_lv_nmos w=0.5u l=4u m=56 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 3.5 times the charge, the gain at code 0
XNu1 ul1 vn vss vss sg13_lv_nmos w=0.5u l=4u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weights 8 to 18 make each step about 14 %
XNu2 ul2 vn vss vss sg13_lv_nmos w=0.5u l=4u m=9 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu3 ul3 vn vss vss sg13_lv_nmos w=0.5u l=4u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu4 ul4 vn vss vss sg13_lv_nmos w=0.5u l=4u m=12 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu5 ul5 vn vss vss sg13_lv_nmos w=0.5u l=4u m=14 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu6 ul6 vn vss vss sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu7 ul7 vn vss vss sg13_lv_nmos w=0.5u l=4u m=18 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSu1 tapu t1 ul1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static code switch, a few mV at 6 uA
XSu2 tapu t2 ul2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSu3 tapu t3 ul3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSu4 tapu code2 ul4 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSu5 tapu t5 ul5 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSu6 tapu t6 ul6 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSu7 tapu t7 ul7 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNku cascu vcas tapu vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ cascode, keeps the large leg drains off the switched node
XSsu rampu up cascu vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes 45 uA with the ramp at 0.3 V
XNfu vdd upb cascu vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ carries the legs between pulses, so vn is not kicked

* up charge and floor
XPku srcu ib vdd vdd sg13_lv_pmos w=1.6u l=2u m=2 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 4 uA, trimmed for the charge lost to the switched nodes
XPonu srcu busybu kmu vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ charges the ramp while busy
XPabu kmu bu rampu vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stops the charge two stages after the ramp crosses, short inputs still cross
XPbyu kmu upb rampu vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lets the charge start with the input
XPoffu srcu busyu vss vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steers the units to ground otherwise
XNclu vdd vcas rampu vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak floor, keeps the legs and the cascode out of deep triode
XCru rampu vss cap_cmim w=7u l=7u $ about 45 mV/ns of charge slope
XCpu upb rampu cap_cmim w=2.8u l=2.8u $ input kick, about 120 mV
XCbu busybu rampu cap_cmim w=2.2u l=2.2u $ busy kick, about 75 mV

* up comparator and busy
XPau au rampu vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ trips near 0.65 V, well above the floor
XNau au rampu vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPbu bu au vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNbu bu au vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPcu cu bu vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ below the trip
XNcu cu bu vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPvu upb up vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the follower and the input kick
XNvu upb up vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPwu upw upb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNwu upw upb vss vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, stretches the input until the comparator has seen the kick
XPn0u n0u up vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ NOR of input, stretched input and below
XPn1u n1u upw n0u vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ the input itself starts busy one stage early
XPn2u busybu cu n1u vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNn0u busybu up vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNn1u busybu upw vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNn2u busybu cu vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPyu busyu busybu vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNyu busyu busybu vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* up window
XPtu tsu ib vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA
XPtsu tmu busybu tsu vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ times from the start of busy
XPtou vss busyu tsu vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steers the timer current to ground between pulses, so ib is not kicked
XNtru tmu busybu vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties the timer between pulses
XCtu tmu vss cap_cmim w=3.2u l=3.2u $ trips about 6.3 ns after the input edge
XPxu w1u tmu vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three stages square the slow timer edge and open the window after busy has ended
XNxu w1u tmu vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPy2u w2u w1u vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNy2u w2u w1u vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPy3u wu w2u vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNy3u wu w2u vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* up recovery
* Once the window has closed, a boost of 20 uA charges the ramp up to about
* 0.5 V and the charge current finishes the last 0.2 V, so the rest level is still set
* by the comparator and a long input is recovered within 20 ns.
XPlou lou rampu vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NMOS-heavy, trips near 0.5 V
XNlou lou rampu vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPq1u bstbu lou vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND of window closed and ramp low
XPq2u bstbu w2u vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNq1u bstbu lou mqu vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNq2u mqu w2u vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPq3u bstu bstbu vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNq3u bstu bstbu vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbsu bsu ib vdd vdd sg13_lv_pmos w=2u l=2u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 20 uA
XPbnu bsu bstbu rampu vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPbfu bsu bstu vss vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steered to ground otherwise, so ib is not kicked

* up driver
XPg1u sub busyu vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ NAND of busy and window, drives Pdu and Ndu
XPg2u sub wu vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNg1u sub busyu mgu vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNg2u mgu wu vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPdu su sub vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ both steering legs cost it under 10 mV
XNdu su sub vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small, the legs draw nothing while su is low

* up wire
Cw_ul1 ul1 vss 0.5f $ wire
Cw_ul2 ul2 vss 0.5f $ wire
Cw_ul3 ul3 vss 0.5f $ wire
Cw_ul4 ul4 vss 0.5f $ wire
Cw_ul5 ul5 vss 0.5f $ wire
Cw_ul6 ul6 vss 0.5f $ wire
Cw_ul7 ul7 vss 0.5f $ wire
Cw_tapu tapu vss 3f $ wire
Cw_cascu cascu vss 1f $ wire
Cw_rampu rampu vss 3f $ wire
Cw_srcu srcu vss 1f $ wire
Cw_kmu kmu vss 0.5f $ wire
Cw_au au vss 1f $ wire
Cw_bu bu vss 1f $ wire
Cw_cu cu vss 1f $ wire
Cw_upb upb vss 2f $ wire
Cw_ups upw vss 1f $ wire
Cw_n0u n0u vss 0.5f $ wire
Cw_n1u n1u vss 0.5f $ wire
Cw_busybu busybu vss 2f $ wire
Cw_busyu busyu vss 2f $ wire
Cw_tsu tsu vss 0.5f $ wire
Cw_tmu tmu vss 1f $ wire
Cw_w1u w1u vss 0.5f $ wire
Cw_w2u w2u vss 0.5f $ wire
Cw_wu wu vss 1f $ wire
Cw_mgu mgu vss 0.5f $ wire
Cw_lou lou vss 0.5f $ wire
Cw_bstbu bstbu vss 0.5f $ wire
Cw_bstu bstu vss 0.5f $ wire
Cw_mqu mqu vss 0.5f $ wire
Cw_bsu bsu vss 0.5f $ wire
Cw_sub sub vss 5f $ wire
Cw_su su vss 10f $ wire

* dn discharge
XNd0 tapd vn vss vss sg13_lv_nmos w=0.5u l=4u m=56 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XNu0
XNd1 dl1 vn vss vss sg13_lv_nmos w=0.5u l=4u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd2 dl2 vn vss vss sg13_lv_nmos w=0.5u l=4u m=9 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd3 dl3 vn vss vss sg13_lv_nmos w=0.5u l=4u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd4 dl4 vn vss vss sg13_lv_nmos w=0.5u l=4u m=12 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd5 dl5 vn vss vss sg13_lv_nmos w=0.5u l=4u m=14 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd6 dl6 vn vss vss sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd7 dl7 vn vss vss sg13_lv_nmos w=0.5u l=4u m=18 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSd1 tapd t1 dl1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSd2 tapd t2 dl2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSd3 tapd t3 dl3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSd4 tapd code2 dl4 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSd5 tapd t5 dl5 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSd6 tapd t6 dl6 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSd7 tapd t7 dl7 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNkd cascd vcas tapd vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XSsd rampd dn cascd vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNfd vdd dnb cascd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dn charge and floor
XPkd srcd ib vdd vdd sg13_lv_pmos w=1.6u l=2u m=2 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XPond srcd busybd kmd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPabd kmd bd rampd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPbyd kmd dnb rampd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPoffd srcd busyd vss vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNcld vdd vcas rampd vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCrd rampd vss cap_cmim w=7u l=7u
XCpd dnb rampd cap_cmim w=2.8u l=2.8u
XCbd busybd rampd cap_cmim w=2.2u l=2.2u

* dn comparator and busy
XPad ad rampd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNad ad rampd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPbd bd ad vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNbd bd ad vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPcd cd bd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNcd cd bd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPvd dnb dn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNvd dnb dn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPwd dnw dnb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNwd dnw dnb vss vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPn0d n0d dn vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPn1d n1d dnw n0d vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPn2d busybd cd n1d vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNn0d busybd dn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNn1d busybd dnw vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNn2d busybd cd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPyd busyd busybd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNyd busyd busybd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dn window
XPtd tsd ib vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPtsd tmd busybd tsd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtod vss busyd tsd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNtrd tmd busybd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCtd tmd vss cap_cmim w=3.2u l=3.2u
XPxd w1d tmd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNxd w1d tmd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPy2d w2d w1d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNy2d w2d w1d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPy3d wd w2d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNy3d wd w2d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dn recovery
XPlod lod rampd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNlod lod rampd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPq1d bstbd lod vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPq2d bstbd w2d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNq1d bstbd lod mqd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNq2d mqd w2d vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPq3d bstd bstbd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNq3d bstd bstbd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbsd bsd ib vdd vdd sg13_lv_pmos w=2u l=2u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPbnd bsd bstbd rampd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPbfd bsd bstd vss vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dn driver
XPg1d sdb busyd vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPg2d sdb wd vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNg1d sdb busyd mgd vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNg2d mgd wd vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPdd sd sdb vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XNdd sd sdb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dn wire
Cw_dl1 dl1 vss 0.5f $ wire
Cw_dl2 dl2 vss 0.5f $ wire
Cw_dl3 dl3 vss 0.5f $ wire
Cw_dl4 dl4 vss 0.5f $ wire
Cw_dl5 dl5 vss 0.5f $ wire
Cw_dl6 dl6 vss 0.5f $ wire
Cw_dl7 dl7 vss 0.5f $ wire
Cw_tapd tapd vss 3f $ wire
Cw_cascd cascd vss 1f $ wire
Cw_rampd rampd vss 3f $ wire
Cw_srcd srcd vss 1f $ wire
Cw_kmd kmd vss 0.5f $ wire
Cw_ad ad vss 1f $ wire
Cw_bd bd vss 1f $ wire
Cw_cd cd vss 1f $ wire
Cw_dnb dnb vss 2f $ wire
Cw_dns dnw vss 1f $ wire
Cw_n0d n0d vss 0.5f $ wire
Cw_n1d n1d vss 0.5f $ wire
Cw_busybd busybd vss 2f $ wire
Cw_busyd busyd vss 2f $ wire
Cw_tsd tsd vss 0.5f $ wire
Cw_tmd tmd vss 1f $ wire
Cw_w1d w1d vss 0.5f $ wire
Cw_w2d w2d vss 0.5f $ wire
Cw_wd wd vss 1f $ wire
Cw_mgd mgd vss 0.5f $ wire
Cw_lod lod vss 0.5f $ wire
Cw_bstbd bstbd vss 0.5f $ wire
Cw_bstd bstd vss 0.5f $ wire
Cw_mqd mqd vss 0.5f $ wire
Cw_bsd bsd vss 0.5f $ wire
Cw_sdb sdb vss 5f $ wire
Cw_sd sd vss 10f $ wire

.ends pulse_gen
