# pulse_gen: the shortest inputs do not scale

At tt the output for a 0.1 ns input is 10 to 20 ps longer than the line through the longer widths, so the slope from 0.1 to 0.25 ns is 8 to 100 % low depending on the code (0.1 ns at code 0 should give only 12.5 ps more than a zero input). The cause is not isolated yet. A candidate is the charge injected by the up-gated switches, which is fixed for longer pulses but not for a pulse that only just reaches the supply. From 0.25 to 8 ns the slope is within 5.5 % for codes 2 to 6 and within 8 % at code 1. At codes 0 and 1 the slope also rises with width, by up to 12 % at code 0, because the single 2.5 µA unit runs in weak inversion and its drain sits 0.3 V above its diode. A cascode on the sink and smaller up-gated switches are the next steps; neither is in yet.
