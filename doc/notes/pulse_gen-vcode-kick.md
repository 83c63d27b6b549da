# pulse_gen: switched sink kicked the code mirror

With the ramp sink switched at its drain, the tap node fell to 0 V between pulses and the sink sat in triode. At each rising edge of `up` the tap jumped to the ramp level, and the sink's gate charge pulled `vcode` by 15 to 40 mV (tt, code 5), so short pulses saw a current that was still recovering. An NMOS follower gated by `upb` now holds the tap near the ramp level between pulses, and the eight-unit source is steered to ground instead of switched off. The kick on `vcode` is now about 2 mV and `ib` moves by under 3 mV.
