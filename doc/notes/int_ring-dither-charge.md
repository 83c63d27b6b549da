# Dithered fine code runs slow

A run with the fine code dithered between 15 and 16 came out 75 ppm below the mean of the two static codes, about one fine step. Each fine bit that toggles moves a little switch channel charge from pb to the dump node, about 13 ppm per toggling bit, and a carry toggles five bits at once. Minimum-size switches halved the effect. The trim fit now repeats its dithered check once with a corrected fraction when the first check is more than 15 ppm off.
