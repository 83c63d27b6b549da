# pfd: reset width outside 150 to 250 ps at the fast corner

The reset loop (NOR, arm node, flop output) is only gate delays, and they move by a factor of about 1.9 between the slow and the fast corner. An rppd and cmim RC in the loop does not help, because its delay falls and rises with the same corners and the NMOS that reads it sees a slow edge. We set the RC so that the slow corner stays just under 250 ps, which leaves the fast corner at about 125 to 140 ps. A resistor with a negative temperature coefficient would flatten it, but only rppd is allowed.
