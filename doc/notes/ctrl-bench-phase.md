# ctrl: settling measured against the raw reference

The bench measures the phase error at its pins, between the reference it drives and `div`. Around the model every settling time came out as never, because the model's reference buffer delays the core's own reference by about 0.1 ns, which sat right at the 100 ps limit. The bench now takes the mean error in lock before each wake or hop and measures settling against it.
