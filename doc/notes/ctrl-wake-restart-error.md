# ctrl: the slow wake restarted 4 % off

Both the controller bench and the model bench's controller run wake twice from standby at N = 12, first with the main ring 2 % fast and then 2 % slow. The second wake set the ring 2 % slow against its own frequency, but the codes kept from the first wake had been centred on the ring 2 % fast. The restart error of the slow wake was therefore 4 %, twice the 2 % of R4-6. Around the model it took 4.88 µs with cycle slips, and on the stand-in it passed only because the old 16 LSB fast gear could swing 4 % in 55 cycles.

The second wake now takes the ring back to its own frequency, which is 2 % slow for the kept codes. Around the model the slow wake then relocks in 2.02 µs and the fast one in 1.34 µs (model bench's controller run, Verilator, example file, by hand).
