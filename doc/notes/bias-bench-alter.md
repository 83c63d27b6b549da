# Bias bench altered its sources with a node voltage

The bench's enable run rewrites the PWL of the supply and enable sources with `alter`, taking the supply value from a `.csparam` named vdd. After the first transient the current plot also holds the node voltage vdd, so `$&vdd` expanded to that vector and both alters failed without a message. The enable run then repeated the supply ramp, and its settling times were those of a ramp. The parameter is now named vsupply, and a `show` of both sources confirmed the step (en at 20 µs with the supply already up).
