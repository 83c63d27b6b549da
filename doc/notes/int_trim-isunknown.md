# int_trim: $isunknown on a concatenation in Icarus

The reset check of the testbench failed although coarse and fine both read 128 and 32. Icarus Verilog 13 returns 1 from $isunknown on a concatenation such as {coarse, fine} even when no bit is x or z. The testbench now tests each output with its own $isunknown call, which behaves correctly.
