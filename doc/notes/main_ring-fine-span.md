# Fine span lost with long-channel ring inverters

We tried twice the minimum length (0.26 um) in the ring inverters, to get flicker noise down and to replace the fixed cmim by gate load. The ring then became only lightly starved, and the frequency moved as I^0.35, so the v2i's current span of about 1.5 gave a fine span of 1.16 per band instead of 1.25. The inverters went back to 0.13 um, where f follows about I^0.57 at the band loads and the same current span gave 1.23 to 1.27.
