# pfd: DN 25 ps late at zero phase error

At dt = 0 the DN pulse came out 25 ps longer than UP because `fb` also drives the input of the `lead` flop and the `refc` clock also drives that flop. We added a dummy inverter on `ref` and a dummy load on `fbc` to balance the two paths, which leaves 13 ps at the typical corner.
The dummies were removed when the detector was cut to 44 transistors. The remaining offset at dt = 0 is about 3 ps at the typical corner.
