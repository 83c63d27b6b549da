# Frequency error from counting cycles right after enable

With 6 cycles skipped after en rose, band 0 read up to 4 % high. The start kicks ictl_p and ictl_n by about 15 mV through the starving devices, and they recover with a time constant near 4 ns, so the ring needs about 15 ns to come within 0.1 % at any band (the first cut did the same). The osc deck now counts its cycles from 15 ns after en.
