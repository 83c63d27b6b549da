# NMOS steering switches too weak at pb

The sd legs gave r_I of 0.013 whatever their width. pb sits near 0.6 V, so an NMOS switch with its gate at 1.2 V had only 0.6 V of gate drive and limited the leg current. Transmission gates fixed it, but they cost ten devices for every pair of legs. The legs now have no switch. Each is a PMOS copy of pb whose source is the `su` or `sd` pulse itself, so it is off between pulses and the pulse driver supplies its current.
The sd leg was later moved to nb behind a local inverter (see int_ring-sd-on-pb.md).
