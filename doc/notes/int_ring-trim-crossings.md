# Trim range missed the cold slow and hot fast crossings

With the present beta-multiplier bias the ring cannot reach 50 MHz at two crossings: trim 255 gives 41.5 MHz at ss, 1.14 V and -40 °C, and trim 0 still runs 57.3 MHz at ff, 1.14 V and 125 °C (int_ring deck by hand). The bias current follows temperature, and with the wider stages the ring now follows its current closely. Fed from a fixed 10 µA instead, the ring moves by at most 3 % over temperature at a fixed code, and its trim ends at the five crossings are 31.7 to 38.7 MHz at trim 0 and 63.0 to 81.9 MHz at trim 255. That brackets 50 MHz with 5 % to spare and 5 % of residual drift, as long as the compensated bias holds its current within about -12 % and +17 % of nominal at every crossing. The compensated bias should therefore be flat over temperature, not rising.
