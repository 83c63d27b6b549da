# Start-up device still injecting at cold

With the PTAT core in weak inversion, vn sits near 0.28 V. The first start-up circuit sensed vn with a 2 by 2 µm NMOS against a pull-up of 0.15 by 8 µm, which could not pull its node low enough at -40 °C, so the injector kept adding current to vp. The PTAT current came out at 7.1 µA at -40 °C and 5.6 µA at 42 °C, falling instead of rising. The sense device is now the size of Mn1 and the pull-up is 20 µm long. The injector now carries 1.4 pA at -40 °C and 5 nA at 125 °C at tt (22 nA at fast, 0.3 % of the core current), and the PTAT current rises from 3.7 to 6.4 µA over the range at tt.
