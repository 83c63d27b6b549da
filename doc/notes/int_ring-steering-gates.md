# NMOS steering switches too weak at pb

The sd legs gave r_I of 0.013 whatever their width. pb sits near 0.6 V, so an NMOS switch with its gate at 1.2 V had only 0.6 V of gate drive and limited the leg current. The steering switches are now transmission gates, and the legs are scaled to 1/60 of the stage current after the mirror loss of their 3 µm length.
