# Main ring kicks were lost in the step noise

The first main ring kicks were 0.5 fC every three cycles. They moved the edges by less than a picosecond, about as much as the step noise of a 200-step transient, and the control lines were still settling when the next kick came, so the fitted sensitivity was mostly noise. The first fit also took in the start-up edges, whose frequency drifts by 10 % over 50 ns, and returned a period 1 % short. The kicks are now 10 fC every five cycles, and only the last three cycles before the first kick enter the fit.

Moving every edge by dt needs each node's own charging current times dt, so N times the mean of the sensitivity times the held current, over 2π f0, should come out near 1. It is 0.98 for the integrating ring but only 0.26 to 0.52 for the main ring (depending on where the kicks land), because the shared starver nodes `top` and `bot` and the control lines hold part of the main ring's state. The sources shared by every stage (V-to-I, filter and bias) are therefore scaled to the d ln f / d ln I measured with a small current drawn from `ictl_p` (1.03 at tt). The main ring's own devices are taken as kicked and may read low by up to that ratio squared.
