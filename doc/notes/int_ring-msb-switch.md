# Coarse MSB short by three LSB

With equal 1 µm switches in every coarse leg, code 128 ran 0.5 % slower than code 127. The MSB leg carries 128 units through its switch, so its drain sat about 0.1 V lower than the small legs and the DAC units lost current. The switch width now follows the bit weight (0.12 µm per unit, 0.3 µm minimum), and 127 to 128 is a normal step of about 0.25 %.
