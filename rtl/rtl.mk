# Logic: cosim image, Icarus testbench, synthesis check

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

RTL_BUILD := build/rtl
INT_TRIM_IMAGE := $(RTL_BUILD)/int_trim.vvp

.PHONY: rtl rtl-test rtl-synth cosim-check

rtl: $(INT_TRIM_IMAGE)

# image that d_cosim loads (simulation="ivlng")
$(INT_TRIM_IMAGE): rtl/int_trim.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s int_trim -o $@ $<

$(RTL_BUILD)/int_trim_tb.vvp: rtl/int_trim.sv rtl/tb/int_trim_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s int_trim_tb -o $@ $^

rtl-test: $(RTL_BUILD)/int_trim_tb.vvp
	$(VVP) -n $<

# fails on any latch
rtl-synth:
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/int_trim_synth.log \
		-p "read_slang rtl/int_trim.sv; synth -top int_trim; select -assert-none t:*DLATCH*; tee -o $(RTL_BUILD)/int_trim_stat.txt stat"
	@grep -E "cells$$" $(RTL_BUILD)/int_trim_stat.txt

cosim-check: $(INT_TRIM_IMAGE)
	$(PYTHON) scripts/sim.py benches/cosim_check.sp --corner tt --cells '' \
		--dir $(RTL_BUILD)/cosim_check --param 'image="$(abspath $(INT_TRIM_IMAGE))"'
