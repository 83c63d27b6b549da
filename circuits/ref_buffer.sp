* reference input buffer, true and inverted outputs
.subckt ref_buffer vdd vss ref ref_p ref_n

* input stage
XMp1 ref_in_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ small, 200 ohm source
XMn1 ref_in_b ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ half the pmos
XMp2 ref_in ref_in_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ fans out to both paths
XMn2 ref_in ref_in_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ half the pmos
Cwire1 ref_in_b vss 1f $ wire
Cwire2 ref_in vss 1f $ wire

* true path
XMn3 ref_pass vdd ref_in vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ stands in for the extra inverter
XMp3 ref_pass vss ref_in vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ pass pair, one gate of delay
XMp4 ref_p_b ref_pass vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ same as the inverted path
XMn4 ref_p_b ref_pass vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ half the pmos
XMp5 ref_p ref_p_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ drives the main PFD
XMn5 ref_p ref_p_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ half the pmos
Cwire3 ref_pass vss 1f $ wire
Cwire4 ref_p_b vss 1f $ wire
Cwire5 ref_p vss 1f $ wire

* inverted path
XMp6 ref_n_a ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ same as the true path
XMn6 ref_n_a ref_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ half the pmos
XMp7 ref_n_b ref_n_a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ same as the true path
XMn7 ref_n_b ref_n_a vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ half the pmos
XMp8 ref_n ref_n_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ drives PFD2
XMn8 ref_n ref_n_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ half the pmos
Cwire6 ref_n_a vss 1f $ wire
Cwire7 ref_n_b vss 1f $ wire
Cwire8 ref_n vss 1f $ wire

.ends ref_buffer
