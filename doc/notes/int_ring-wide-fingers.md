# Wide single-finger devices shift threshold

The dump diode sat 200 mV above pb although both carried the same current density, so every toggle of a fine bit dragged charge between them. The kit's PSP model gives a single finger wider than about 10 µm a much higher threshold (0.52 V against 0.35 V for a 44 µm PMOS at L = 1 µm). Every device wider than 10 µm is now split into equal fingers with `m`, which brought pd within 7 mV of pb. The ring and line frequencies moved by about 6 %, so the stage capacitors were retuned after the change.
