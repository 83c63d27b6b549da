# Controller: a hop that stalls on the span's edge

With the gain target moved to 11 counts, the hop from N = 11 to 9 around the model at tt never settled (model bench by hand). The phase error swung to +5.4 ns, back through zero at about 1 us, and stopped at -4.3 ns, from where it crept back at 0.4 ns/us. The centering fast gear had ended while the error crossed zero (`wide2` clear for 16 cycles), and on the swing back PFD2 went past its span again. The anti-windup then held the ring, so nothing but the slow centering gear moved the loop.

A held ring now re-arms the centering fast gear, out of lock only (`center_arm || (hold && !loop_locked)` in `spanlock_ctrl`, and the same in the model bench's own sequence). The worst hop at tt became 4.46 us (9 to 7), the logic bench passes all its checks, and its check that the fast gear never runs in lock or gain trim still holds. Arming on hold also in lock broke that check, because the bench's large drift cases raise `hold` while the lock detector still reports lock.
