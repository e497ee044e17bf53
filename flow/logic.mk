LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/dl_cal.sv
PYTHON ?= python3

.PHONY: logic test-logic

logic: $(LOGIC_BUILD)/dl_cal_synth.v $(LOGIC_BUILD)/dl_cal.spice $(LOGIC_BUILD)/dl_cal.vvp

# abc writes its scratch files under TMPDIR
$(LOGIC_BUILD)/dl_cal_synth.v $(LOGIC_BUILD)/dl_cal.spice &: $(LOGIC_RTL) flow/synth.tcl
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c flow/synth.tcl

# image for d_cosim, with dl_cal as its only top module
$(LOGIC_BUILD)/dl_cal.vvp: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $@ $(LOGIC_RTL)

test-logic:
	$(PYTHON) -m pytest -q tests/test_dl_cal.py tests/test_logic_bench.py
