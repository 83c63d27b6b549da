# divider: out edge moved with the parity of N

After the divider was cut to a ripple count with a pseudo-nmos terminal count, the one-period change at the slow corner and 0.8 GHz measured 12.98 cycles instead of 13, because out rose 25 ps earlier for odd N than for even N. `tc_x` floats while clk is high, and with the count NMOS at the top of each branch the fall of bit0 on the terminal edge coupled into it, so `tc_y` discharged more slowly whenever bit0 fell on that edge. Moving the `tc` pmos of bit0 to the rail side and making the stage stronger did not help. We put the ratio NMOS at the top of each branch, which shields `tc_x` from every branch whose ratio bit is 0, and the spread fell to 3 ps (12.997 to 13.003 cycles).
