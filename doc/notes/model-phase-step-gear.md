# model: phase step ran with gear

`model.phase_step` left the testbench defaults in place, so the model doubled the integrating ring's shares for the first microsecond and ran the integrator trim tracker in its fast gear. The transistor lock run holds `gear` and the tracker's fast input low all the way. The phase step now passes `gear_us=0` and `fast_us=0`. On the loop run at tt with parameters from the same netlist this alone moves the agreement from 67 % to 71 %. It gets worse because the other causes in model-phase-step-agreement.md were still in, and the doubled integral path had partly offset them.
