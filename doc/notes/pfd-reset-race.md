# pfd: flops set again after a fast reset

With the reset path shortened to one AOI gate, the clear pulse ended about 120 ps after it began, before the master latch had been cleared through its NAND and feedback inverter. The master sat near mid-rail and the flop set again. A ratioed NMOS now pulls the master node low straight from `clear`, so the master is cleared within one gate delay and the reset width is set by the loop alone.
These flops were replaced by dynamic D=1 flops when the detector was cut to 44 transistors.
