# pulse_gen: pedestal reset and comparator race at the slow corner

At slow (ss, 1.14 V, 125 °C) the comparator trips about 1.5 ns after a 0.1 ns input, against 0.4 ns at tt. The pedestal reset turns on about 1 ns after the input falls, so it empties part of the pedestal in that gap and the 0.1 ns input comes out 0.2 to 0.4 ns too long. After an 8 ns input at code 7 only 2.7 ns are left before the next reference edge, and the next short pulse comes out 20 % short because the pedestal has not been emptied in time. A reset slowed to about 2 ns removed the first error but left the pedestal full after the long pulse, so the next input gave no output at all. An extra PMOS beside the sink switch changed neither figure. The two needs conflict at this corner, so the next version needs a comparator that trips faster after a short input or a pedestal that is refilled rather than emptied.
