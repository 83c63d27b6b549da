* PFD2 ripple filter, one rppd and cmim section
.subckt ripple_filter vdd vss in out

* One section only. Two poles at or below 13.5 MHz would add at least 24 ns of
* delay, and the loop's latency budget leaves the filter about 15 ns.
XR1 in out vss rppd w=0.5u l=76u b=0 $ about 40k, 20 times the detector's own output resistance
XC1 out vss cap_cmim w=14.35u l=14.35u $ 0.32p, with the v2i gate puts the pole at 11 MHz at tt
Cw_out out vss 3f $ wire

.ends ripple_filter
