# Coarse range too narrow

A current span of 0.7 to 1.3 only moved the first ring from -17 % to +10 % in frequency. The 1 µm inverter devices limited the current together with the starvers, so frequency rose much more slowly than current. Wider inverters (3 and 6 µm) and starvers, and a DAC span of 0.6 to 1.4 of the mid current, put trim 0 at 66 % and trim 255 at 127 % of the mid-trim frequency at typical. At the slow corner the top of the range is still compressed, so the stage capacitor was trimmed to put mid trim at about 51.7 MHz, and the slow corner then reaches 50 MHz at trim 231.
