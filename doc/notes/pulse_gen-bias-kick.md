# pulse_gen: width ratio fell by 20 % over 8 ns

With a wide, long charge leg (64 um by 4 um) the ratio was right for short pulses and about 20 % low at 8 ns. The tap steps from 0 V to the ramp level at every rising edge, and the large gate-drain charge of the leg kicked the shared vcode node up by 35 mV, so the charge current started high and sank back over tens of nanoseconds while vcode recovered. We shrank the leg and the DAC diode to 4 um by 1 um, which keeps the kick near 1.5 mV, and took the ratio error from the tap capacitance out with a 1.3 width ratio between leg and diode. A similar but smaller after-effect remains on the ib node after long su pulses (see the 2 ns point of the bench).
The rebuilt generator no longer switches its current sources at all (see pulse_gen-vcode-kick.md).
