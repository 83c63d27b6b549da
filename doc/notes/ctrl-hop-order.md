# ctrl: hop loaded the band with the divider running

A hop first loaded ratio, band and gain and only then stopped the rings for the restart. For one cycle the divider ran on the new ratio with the new band, so the main PFD paired a short count. The hop now asserts both PFD resets and the divider reset and drops `run` on its first cycle, before any code changes.
