# bias: V-to-I mix retuned for the revised V-to-I

With the revised V-to-I and its centering DAC the main ring fell by 9.2 % from 27 to 125 °C at tt at fixed codes (osc bench by hand, `osc.drift_pct`), because the V-to-I's falling mix of 3 PTAT and 18 CTAT units had been set against the first-cut V-to-I. Moving to 5 and 16 units left -4.7 % at tt and +8.0 % at slow. The mix is now 7 PTAT and 14 CTAT units, which gives -0.8 % at tt, +1.2 % at slow and +2.9 % at fast for the main ring (`scripts/drift.py` by hand, schematic). ib_v2i moves from 10.3 to 10.8 µA at tt, 8.7 to 9.9 µA at slow and stays at 11.5 µA at fast.
