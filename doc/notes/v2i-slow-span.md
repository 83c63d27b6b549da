# Fine span too narrow at the slow corner

With the degeneration resistor at 85 um (about 44 kohm) the fine span was 1.27 at tt but only 1.12 at the slow corner, so adjacent bands overlapped by 3.8 % there and band 0 just reached 0.601 GHz. The v2i's current swing is set by the resistor, while its mid-range current follows the bias. At the slow corner the bias runs 14 % higher and rppd is 10 % higher, so the swing shrinks as a share of the current. We cut the resistor to 62 um for about 1.33 times the span in log terms, and moved the whole range up by 8 % (smaller fixed and unit cmim) so the slow corner has margin above 0.6 GHz.
