# Dithered fine code runs slow

A run with the fine code dithered between 15 and 16 came out 75 ppm below the mean of the two static codes, about one fine step. Each fine bit that toggled moved switch channel charge from pb to the dump node, about 13 ppm per toggling bit, and a carry toggles five bits at once. The fine legs now have no switch at the bias node. Each leg takes its source from its fine bit, so the driver supplies the switching charge, and the first dithered check of the trim fit landed within 3 ppm at typical. The trim fit still repeats its check once with a corrected fraction when it is more than 15 ppm off.
