# pulse_gen: long and short outputs alternated

In the first trials of the self-referenced ramp, small input pulses gave outputs that alternated between too long and too short from one period to the next. The pedestal was smaller than the distance between the rest level and the comparator threshold (the end-of-pulse overshoot plus the hysteresis), so a short pulse only half fired and left the ramp away from its rest, and the next pulse then came out long. We raised the pedestal to about 60 mV, made the NMOS input of the comparator strong so that su ends quickly, and reset the tap through its own switch during su so the pedestal no longer depends on the code. Every pulse from 0.1 ns up now fires fully and the rest level is the same before each pulse.
The pedestal is now about 30 mV and stays connected until the end of `su` (see pulse_gen-pedestal-race.md).
