# Buffer duty is 2 % lower behind the real ring than behind ideal sources

The first buffer testbench drove `inp` and `inn` from two ideal pulse sources with 100 ps edges through 200 Ω, and the buffer gave 50.1 % duty at tt. The specification's row is judged with the buffer driven by the main ring, so the bench now runs the ring with its V-to-I and bias, the 100 fF load and the real divider on `div_clk`. Behind the ring the same buffer gives 48.1 % at 0.6 GHz and 48.8 % at 0.3 GHz at tt, and 47.8 to 48.7 % at the slow and fast corners. The ring's own outputs are not the symmetric swing of the ideal sources, so the trim of the pull-up on `o1` no longer centres the duty. The row is still met with about 3 % to spare, so we left the buffer as it is. A retrim should be done on this bench, never on the ideal-source one.
