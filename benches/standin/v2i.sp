* v2i stand-in: passes the differential control on as a voltage
.subckt v2i vdd vss ib inp inn ictl_p ictl_n
bp ictl_p vss v = v(inp)-v(inn)
bn ictl_n vss v = 0
.ends v2i
