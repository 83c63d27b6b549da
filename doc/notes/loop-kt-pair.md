# Loop bench read K_t a factor of 3 low at fast

In the clean-clone CI run of `205d668` the loop bench at fast took K_t from two osc decks of their own, one with 50 mV on the V-to-I's `inp` and one with 50 mV on `inn`. They read 600.223 and 599.717 MHz, so K_t came out 0.319 MHz/ns, the bench wanted gain code 12.8 and stopped with exit 1 after its lock run, and the spur row had no value at fast. The same two decks with the bias of the commit before read 601.596 and 599.705 MHz (1.19 MHz/ns), and the low point is the same in both. At fast the plates of the switched-out band units are held only by leakage, so each operating point leaves them at a level of its own and the ring moves by up to 0.7 % (`main_ring_bank_history`). The bias's start-up timer added nodes to every deck, which moved ngspice's path to the operating point and with it the plates of the high run.

The bench now counts both points in one run (`benches/osc_kt.sp`): 20 cycles with `inp` high, then the pair swapped and 20 more cycles 100 ns later, all on one operating point. At tt it reads 1.574 MHz between the points against 1.573 MHz from the two decks of their own, and at fast 1.917 MHz (K_t 1.21 MHz/ns, where the model's block parameters have 1.18). A settling time of 60 or 200 ns moved the reading by up to 1 % at tt and 5 % at fast. One run costs about 34 s of CPU against two of about 20 s (by hand, CI's netlists).

The clean-clone CI run of `29650c7`, on a bias that differs from `057e712` only by the timer's keeper, hit the same plates in the model's block parameters: at fast the two runs of their own read K_t at N = 12 as 0.286 MHz/ns (1.178 in the run of `205d668`), no gain code reached the crossover and the model bench stopped. The block parameters now take both gains from the osc_kt deck as well (1.149 MHz/ns at fast, band 6 at mid-range, by hand). In the same run the loop bench at slow stopped in its lock-state trim search: fine 28.12 read -129 ppm and fine 29.65 read -101 ppm, a slope of 18 ppm per fine step against 119 ppm, so the secant moved to fine 35 and +350 ppm, past the bench's 200 ppm. The clean-clone CI run of `6b65f57` read the same three points at slow, while its model bench held at every corner. We have not found why the two lock-state runs were that close. The search now keeps the quiet fine step when the secant's slope is under half or over twice it, and a loop bench run by hand at slow on that commit then read fine 30.84 as +58.8 ppm, within the bench's 200 ppm, and went on to lock (53 ps from the mean, static error 73 ps, spur -57.8 dBc, power 3.04 mW, schematic) with no failure of the bench (unit test with the slow case's readings). The clean-clone CI run of `3bb0d2b` then read the same +58.8 ppm at slow, and the loop locked at tt, slow and fast (67, 53 and 41 ps from the mean).
