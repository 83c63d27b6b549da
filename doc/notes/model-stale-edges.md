# model: stale oscillator edges under Icarus

The oscillators first cancelled a rescheduled edge by a generation number held in an automatic variable of the forked process. Icarus did not keep that variable per process, so every stale edge still fired and the test ring ran at twice its frequency after its first control change. Each forked wait now checks the module's own next-edge time and an armed flag, so only the latest schedule can toggle the output, and no automatic variable is needed.
