# int_trim: missing cosim image runs silently

When the path to the compiled image was wrong, ngspice printed "Unable to open input file" and a warning about mismatched port counts, then finished the transient with every logic output held at 0 V. The project runner does not treat either message as an error. The cosim deck now prints a line starting with "Error:" when all outputs stay at 0 V, so the runner stops instead of reporting cosim_ok = 0 as a normal result.
