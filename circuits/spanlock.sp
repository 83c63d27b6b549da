* spanlock analog core
.subckt spanlock vdd vss ref bias_en en run gear hold step rst_main rst_pfd2 rst_div
+ ratio3 ratio2 ratio1 ratio0 band3 band2 band1 band0 code2 code1 code0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0
+ center10 center9 center8 center7 center6 center5 center4 center3 center2 center1 center0
+ clk_out div lead wide lead2 wide2 iring

* bias
xbias vdd vss bias_en ib_iring ib_vcdl ib_v2i ib_pgen ib_buf ib_pfd bias

* reference
xref vdd vss ref ref_p ref_n ref_buffer

* main detector and pulse generator
xpfd vdd vss ref_p div rst_main ib_pfd up dn upb dnb lead wide pfd
xpgen vdd vss up dn code2 code1 code0 ib_pgen su sd sub sdb pulse_gen

* integrating ring and delay line
xiring vdd vss ib_iring trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 su sd gear hold run iring int_ring
xvcdl vdd vss ib_vcdl trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ fine5 fine4 fine3 fine2 fine1 fine0 su sd iring delayed vcdl

* second detector, filters, V-to-I
xpfd2 vdd vss delayed ref_n rst_pfd2 ib_pfd up2 dn2 up2b dn2b lead2 wide2 pfd wide_ns=5
xfilt_p vdd vss up2 vf_p ripple_filter
xfilt_n vdd vss dn2 vf_n ripple_filter
xv2i vdd vss ib_v2i vf_p vf_n
+ center10 center9 center8 center7 center6 center5 center4 center3 center2 center1 center0
+ ictl_p ictl_n v2i

* main ring, buffer, divider
xring vdd vss ictl_p ictl_n band3 band2 band1 band0 en outp outn main_ring
xbuf vdd vss outp outn en clk_out div_clk out_buffer
xdiv vdd vss div_clk ratio3 ratio2 ratio1 ratio0 rst_div step div divider

* wire
cw_iring iring vss 5f $ wire
cw_delayed delayed vss 5f $ wire
cw_div div vss 8f $ wire
cw_ref_p ref_p vss 3f $ wire
cw_ref_n ref_n vss 3f $ wire
.ends spanlock
