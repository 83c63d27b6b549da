# Integrating ring starts slow when the bias starts with it

In an early loop run the bias was enabled together with the main ring, 100 ns before the integrating ring's `run`. The ring's first periods then came out at 22.5, 21.2 and 20.6 ns instead of 20 ns, so its delayed edge reached PFD2 about 5 ns late and the loop swung by up to 9 ns before it recovered. The bias core settles within 100 ns, but the ring's own mirrors, with their large gate area, take several hundred nanoseconds to follow. We gave the bias its own enable on the top, kept on through standby as the plan intends, and the loop deck now starts with the bias running.
