# Logic: cosim image, Icarus testbenches, synthesis check

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
VERILATOR ?= verilator

RTL_BUILD := build/rtl
INT_TRIM_IMAGE := $(RTL_BUILD)/int_trim.vvp
INT_TRIM_SOURCES := rtl/int_trim.sv rtl/trim_tracker.sv rtl/ring_hold.sv
CTRL_SOURCES := rtl/spanlock_ctrl.sv rtl/ctrl_regs.sv rtl/ctrl_seq.sv rtl/edge_count.sv \
	rtl/lock_detect.sv rtl/center_track.sv rtl/trim_tracker.sv rtl/ring_hold.sv

.PHONY: rtl rtl-test rtl-lint rtl-synth rtl-reset rtl-bench rtl-bench-model cosim-check

rtl: $(INT_TRIM_IMAGE)

# image that d_cosim loads (simulation="ivlng")
$(INT_TRIM_IMAGE): $(INT_TRIM_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s int_trim -o $@ $^

$(RTL_BUILD)/int_trim_tb.vvp: $(INT_TRIM_SOURCES) rtl/tb/int_trim_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s int_trim_tb -o $@ $^

$(RTL_BUILD)/edge_count_tb.vvp: rtl/edge_count.sv rtl/tb/edge_count_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s edge_count_tb -o $@ $^

$(RTL_BUILD)/center_track_tb.vvp: rtl/center_track.sv rtl/tb/center_track_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s center_track_tb -o $@ $^

$(RTL_BUILD)/reset_tb.vvp: $(CTRL_SOURCES) rtl/tb/reset_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s reset_tb -o $@ $^

$(RTL_BUILD)/ctrl_tb.vvp: $(CTRL_SOURCES) rtl/tb/core_standin.sv rtl/tb/ctrl_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s ctrl_tb -o $@ $^

# the same bench around the real-number model, with a corner's parameter file
# and a bias start-up table
MODEL_DIR ?= model
MODEL_PARAMS ?=
MODEL_BIAS_START ?= tests/cases/bias_start_example.txt

$(RTL_BUILD)/ctrl_model_tb.vvp: $(CTRL_SOURCES) rtl/tb/ctrl_tb.sv $(MODEL_DIR)/files.f
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -DCORE=spanlock_core -s ctrl_tb -o $@ \
		$(addprefix $(MODEL_DIR)/,$(shell cat $(MODEL_DIR)/files.f)) $(CTRL_SOURCES) rtl/tb/ctrl_tb.sv

rtl-bench-model: $(RTL_BUILD)/ctrl_model_tb.vvp
	@test -n "$(MODEL_PARAMS)" || { echo "rtl-bench-model: set MODEL_PARAMS to a parameter file"; exit 1; }
	@test -f "$(MODEL_BIAS_START)" || { echo "rtl-bench-model: no bias start-up table $(MODEL_BIAS_START)"; exit 1; }
	$(VVP) -n $< +params=$(abspath $(MODEL_PARAMS)) +bias_start=$(abspath $(MODEL_BIAS_START))

rtl-reset: $(RTL_BUILD)/reset_tb.vvp
	$(VVP) -n $<

rtl-bench: $(RTL_BUILD)/ctrl_tb.vvp
	$(VVP) -n $<

rtl-test: $(RTL_BUILD)/int_trim_tb.vvp \
		$(RTL_BUILD)/edge_count_tb.vvp $(RTL_BUILD)/center_track_tb.vvp rtl-reset rtl-bench
	$(VVP) -n $(RTL_BUILD)/int_trim_tb.vvp
	$(VVP) -n $(RTL_BUILD)/edge_count_tb.vvp
	$(VVP) -n $(RTL_BUILD)/center_track_tb.vvp

rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module spanlock_ctrl $(CTRL_SOURCES)

# fails on any latch or a failed check
rtl-synth:
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/ctrl_synth.log \
		-p "read_slang $(CTRL_SOURCES); synth -top spanlock_ctrl; select -assert-none t:*DLATCH* t:\$$dlatch*; check -assert; tee -o $(RTL_BUILD)/ctrl_stat.txt stat"
	@grep -E "cells$$" $(RTL_BUILD)/ctrl_stat.txt

cosim-check: $(INT_TRIM_IMAGE)
	$(PYTHON) scripts/sim.py benches/cosim_check.sp --corner tt --cells '' \
		--dir $(RTL_BUILD)/cosim_check --param 'image="$(abspath $(INT_TRIM_IMAGE))"'
