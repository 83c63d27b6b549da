* PFD2 ripple filter, two-section rppd and cmim ladder
.subckt ripple_filter vdd vss in out

* first section, low impedance
XR1 in mid vss rppd w=1u l=20.6u b=0 $ 5.4k, with C1 sets the low pole
XC1 mid vss cap_cmim w=34.6u l=34.6u $ 1.8p, bulk of the area
Cwire1 mid vss 3f $ wire

* second section, high impedance
XR2 mid out vss rppd w=1u l=363u b=0 $ 94.6k, keeps series R under 100k
XC2 out vss cap_cmim w=9.6u l=9.6u $ 138f, v2i gate adds about 20f
Cwire2 out vss 2f $ wire

.ends ripple_filter
