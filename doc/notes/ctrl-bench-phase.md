# ctrl: settling measured against the raw reference

The bench measured the phase error between the reference it drives and `div`. Around the model every settling time came out as never, because the model's reference buffer delays the main PFD's reference by about 0.1 ns, which sat right at the 100 ps limit. Taking the mean error before each wake as the zero did not help, because it kept whatever static error the last wake had left. Around the model the bench now measures at the PFD's own reference (`ref_p` inside the core), and the zero is the phase in true lock.
