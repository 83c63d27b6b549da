# model: gain step counted from the static error at fast

At fast the bench's gain step at N = 12 never changed sign for a step that shortens the count, so `gain_target_n12_cycles` printed nan, and at N = 6 it counted 21.5 cycles at code 3 where the controller, counting around the same model, chose code 3 for a target of 16. The loop at fast holds about -0.45 ns of static error before any trim, because the ring's steering shares differ (r_I 0.038 up, 0.030 down) under the pulse generator's common 1.5 ns offset. The controller's tracker removes it before the gain trim starts (DR-4), but the bench's 3.5 us of fast gear moves the trim by only a fifth of a fine step, and about five are needed. The bench also took the sign of the error against the reference pin, while `lead` compares the divider with `ref_p`, which comes 0.16 to 0.29 ns later. The step runs now start with the ring offset that leaves no static error at `lead` (found from short lock runs without the tracker, by two to four secant steps, within 20 ps), and count the sign of the error as `lead` sees it. At fast the counts are then 16.5 cycles at code 3 and 13.5 at code 4 for N = 6 (14.5 at code 4 for N = 12), and at tt code 5 still gives 15.5 to 16, so the controller's target of 16 cycles stands.
