# model: the first PFD2 pulse carries the loop's own answer

The DR-6 check first fired on a lock run started with 2 ns of phase error. The main PFD's first pulse comes before the first delayed ring edge reaches PFD2, so the line has already moved that edge by r_D k_s times the start error (1.35 ns here), and a line that is not exactly one ring period long moves it by the difference as well. Neither is the unpaired edge that DR-6 is about. The core now adds up the steering from the restart to the first PFD2 pulse and checks what is left against 1 ns.
