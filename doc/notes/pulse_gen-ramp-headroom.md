# pulse_gen: full code at 8 ns came out 7 % short

At code 7 and 8 ns the ramp climbed to about 0.93 V, where the PMOS unit sources had too little headroom, and the NMOS sink ran about 3 % strong because its drain sits higher than its diode. We raised the ramp capacitor from 450 fF to 600 fF, doubled L of the units and the sinks to 2 um, and made the NMOS diode 3 % wider to trim the mirror error. Code 7 at 8 ns now lands within 0.5 % at the typical corner; the remaining slope error of about 2 % at full code comes from the same channel-length modulation.
The ramp was later rebuilt around a 1.2 pF capacitor whose swing stays under 0.2 V, so this headroom limit no longer applies.
The present ramp is 0.43 pF and falls by at most 0.37 V, from about 0.67 V at 8 ns and full code, so the sink stays above 0.25 V.
