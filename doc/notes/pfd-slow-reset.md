# pfd: reset width 330 ps with no added delay

The first reset path (NAND, inverter, NOR with `rst`, clear driver) gave 330 ps at the typical corner before any RC was added, above the 250 ps ceiling. Each stage was small and heavily loaded, and the flop outputs also drove the output inverters directly. We merged the AND and the `rst` term into one AOI gate, moved the output and `wide` logic behind a dedicated inverter on each flop output, and widened the slave NOR, which gives about 210 ps with only a token RC.
The AOI gate went with the cut to 44 transistors, and the loop is now a two-input NOR, the arm node and the flop output.
