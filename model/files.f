spanlock_params.sv
bias.sv
ref_buffer.sv
pfd.sv
pulse_gen.sv
int_ring.sv
vcdl.sv
ripple_filter.sv
v2i.sv
main_ring.sv
out_buffer.sv
divider.sv
spanlock_core.sv
