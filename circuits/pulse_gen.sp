* pulse-width scaler, (code+1)/8 of the input width
.subckt pulse_gen vdd vss up dn code2 code1 code0 ib su sd sub sdb

* bias and width code
XPib ib ib vdd vdd sg13_lv_pmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA units from the 10 uA sink
XPd0 vcode ib vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the +1 of code+1
XPd1 bit0 ib vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, code bit 0
XPd2 bit1 ib vdd vdd sg13_lv_pmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two units, code bit 1
XPd3 bit2 ib vdd vdd sg13_lv_pmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four units, code bit 2
XSd1 vcode code0 bit0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum length, small drop at one unit
XSd2 vcode code1 bit1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Sd1
XSd3 vcode code2 bit2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Sd1, 10 uA at most
XNcode vcode vcode vss vss sg13_lv_nmos w=4.3u l=2u m=4 as=1.462p ad=1.462p ps=9.28u pd=9.28u $ 7 % wider than the sinks, trims the ratio for their higher drain
Cw_ib ib vss 5f $ wire
Cw_vcode vcode vss 5f $ wire
Cw_bit0 bit0 vss 1f $ wire
Cw_bit1 bit1 vss 1f $ wire
Cw_bit2 bit2 vss 1f $ wire

* up ramp
* The ramp is pulled down by code+1 units while the input is high and charged
* back by eight units until the comparator trips, so it rests where it stopped
* and the threshold and the comparator delay drop out of the width. Both
* current sources stay on between pulses, so ib and vcode are not kicked.
XNsu tapu vcode vss vss sg13_lv_nmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ code+1 units, saturated down to about 0.25 V
XSsu rampu up tapu vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum length, up to 20 uA at code 7
XNfu vdd upb tapu vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the tap near the ramp between pulses
XPsu srcu ib vdd vdd sg13_lv_pmos w=2u l=2u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight units
XPonu onu sub srcu vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes the eight units, as Penu
XPenu rampu bu onu vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stops the charge two stages after the ramp crosses
XPoffu vss su srcu vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as Ponu, steers the units to ground
XCru rampu vss cap_cmim w=17u l=17u $ 0.37 V at 8 ns and full code

* up pedestal
* pedu is emptied between pulses and joins the ramp from the rising edge of up
* to the end of su, so even a 0.1 ns input trips the comparator. The shared
* charge does not depend on the input width because it has until the end of su
* to settle. rstu rises slowly so that it cannot empty pedu in the gap between
* a short input and the comparator trip.
XSnu rampu up pedu vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, shares within a 0.1 ns input
XSpu rampu sub pedu vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as Snu, holds the share through su
XNru pedu rstu vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, empties pedu between pulses
XCpu pedu vss cap_cmim w=3u l=3u $ about 30 mV, above the trip overshoot
XPr1u mru up vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, as Pr2u
XPr2u rstu cu mru vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, so the reset turns on late
XNr1u rstu up vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR pull-down, small load on rstu
XNr2u rstu cu vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as Nr1u
XCtu rstu vss cap_cmim w=2u l=2u $ small load, reset turns on after about 1 ns

* up comparator
XPau au rampu vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ wide, for speed at the trip point
XNau au rampu vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ strong enough to end su quickly
XPbu bu au vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second stage, light load on au
XNbu bu au vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half Pbu
XPcu cu bu vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives Cfu, the output gate and the reset
XNcu cu bu vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half Pcu
XCfu cu au cap_cmim w=1.5u l=1.5u $ speeds up the trip

* up gate and driver
XPvu upb up vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ inverts up, 2:1 for even edges
XNvu upb up vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half Pvu
XPg1u sub upb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ NAND, drives Pdu and Ndu
XPg2u sub cu vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as Pg1u
XNg1u sub upb mgu vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ series pair, as Pg1u
XNg2u mgu cu vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as Ng1u
XPdu su sub vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ both steering legs cost it under 10 mV
XNdu su sub vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small, the legs draw nothing while su is low

* up wire
Cw_tapu tapu vss 2f $ wire
Cw_rampu rampu vss 5f $ wire
Cw_pedu pedu vss 2f $ wire
Cw_srcu srcu vss 2f $ wire
Cw_onu onu vss 1f $ wire
Cw_mru mru vss 1f $ wire
Cw_rstu rstu vss 1f $ wire
Cw_au au vss 2f $ wire
Cw_bu bu vss 1f $ wire
Cw_cu cu vss 2f $ wire
Cw_upb upb vss 3f $ wire
Cw_mgu mgu vss 1f $ wire
Cw_sub sub vss 5f $ wire
Cw_su su vss 10f $ wire

* dn ramp
XNsd tapd vcode vss vss sg13_lv_nmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ code+1 units, saturated down to about 0.25 V
XSsd rampd dn tapd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Ssu
XNfd vdd dnb tapd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the tap near the ramp between pulses
XPsd srcd ib vdd vdd sg13_lv_pmos w=2u l=2u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight units
XPond ond sdb srcd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as Ponu
XPend rampd bd ond vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stops the charge two stages after the ramp crosses
XPoffd vss sd srcd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as Poffu
XCrd rampd vss cap_cmim w=17u l=17u $ 0.37 V at 8 ns and full code

* dn pedestal
XSnd rampd dn pedd vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as Snu
XSpd rampd sdb pedd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as Spu
XNrd pedd rstd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as Nru
XCpd pedd vss cap_cmim w=3u l=3u $ about 30 mV, above the trip overshoot
XPr1d mrd dn vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as Pr1u
XPr2d rstd cd mrd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, so the reset turns on late
XNr1d rstd dn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as Nr1u
XNr2d rstd cd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as Nr2u
XCtd rstd vss cap_cmim w=2u l=2u $ as Ctu

* dn comparator
XPad ad rampd vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ wide, for speed at the trip point
XNad ad rampd vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as Nau
XPbd bd ad vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Pbu
XNbd bd ad vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as Nbu
XPcd cd bd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as Pcu
XNcd cd bd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Ncu
XCfd cd ad cap_cmim w=1.5u l=1.5u $ speeds up the trip

* dn gate and driver
XPvd dnb dn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as Pvu
XNvd dnb dn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Nvu
XPg1d sdb dnb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as Pg1u
XPg2d sdb cd vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as Pg2u
XNg1d sdb dnb mgd vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as Ng1u
XNg2d mgd cd vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as Ng2u
XPdd sd sdb vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ both steering legs cost it under 10 mV
XNdd sd sdb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as Ndu

* dn wire
Cw_tapd tapd vss 2f $ wire
Cw_rampd rampd vss 5f $ wire
Cw_pedd pedd vss 2f $ wire
Cw_srcd srcd vss 2f $ wire
Cw_ond ond vss 1f $ wire
Cw_mrd mrd vss 1f $ wire
Cw_rstd rstd vss 1f $ wire
Cw_ad ad vss 2f $ wire
Cw_bd bd vss 1f $ wire
Cw_cd cd vss 2f $ wire
Cw_dnb dnb vss 3f $ wire
Cw_mgd mgd vss 1f $ wire
Cw_sdb sdb vss 5f $ wire
Cw_sd sd vss 10f $ wire

.ends pulse_gen
