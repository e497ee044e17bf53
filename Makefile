PYTHON ?= python3
PYTHON_EXE ?= python3
export PYTHON_EXE
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all test signoff whole layout layout-png crossings mismatch settle pnoise logic-flow logic-power model-params datasheet-data datasheet-plots performance-table review-steps review-margin review-prescaler review-vtune clean

all: logic layout

include flow/logic.mk

test: all
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# whole circuit at one corner: frequency, swing and count
whole: all layout
	@echo "whole circuit at $(CORNER), both bands side by side: low band about 2 CPU-minutes, high band about 6 to 7"
	$(SIGNOFF) sim signoff/dawnlock.toml whole --corner $(CORNER) --samples 0 -j 2

# drawn core: gds into build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := dl_core dl_bandsw

layout: $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell).gds) build/extracted/dl_core_merged.spice

# Magic ends a script that stops with an error with status 0, so its log is read as well
# The kit's KLayout deck misses places that break its rules on spacing beside wide metal (flow/wide_metal_space.py
# tells why), so that check runs here and no GDS is kept that breaks them
build/layout/%.gds: layout/%.tcl flow/wide_metal_space.py
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@if grep -q '^Error' build/layout/$*.log; then grep '^Error' build/layout/$*.log; rm -f $@; exit 1; fi
	@test -s $@
	$(PYTHON_EXE) flow/wide_metal_space.py $@ > build/layout/$*.space.log 2>&1 || { cat build/layout/$*.space.log; rm -f $@; exit 1; }

# Magic gives every finger of the core a device of its own, about 540 in all, so they are merged for simulation
build/extracted/dl_core_merged.spice: build/layout/dl_core.gds flow/merge_fingers.py flow/dl_core_extract.toml
	$(SIGNOFF) extract flow/dl_core_extract.toml
	$(PYTHON) flow/merge_fingers.py build/extracted/dl_core.spice $@

layout-png: layout
	$(PYTHON_EXE) doc/plots/layout_png.py $(LAYOUT_CELLS)

# outside CI: each block's shortest bench at the crossings, and mismatch over 30 samples
CROSSINGS := slow_hot_low,fast_hot_low,fast_cold_high,slow_fast_passives,fast_slow_passives

crossings: all layout
	$(SIGNOFF) sim benches/crossings.toml startup --corner $(CROSSINGS) --at end=1 --out build/crossings/startup
	$(SIGNOFF) sim benches/crossings.toml tuning prescaler vtune margin --corner $(CROSSINGS) --out build/crossings/blocks

mismatch: all layout
	$(SIGNOFF) sim benches/mismatch.toml prescaler bank_steps --corner tt --samples 30 --out build/mismatch
	$(SIGNOFF) sim benches/mismatch.toml doubler --corner tt --samples 30 --at end=1 --out build/mismatch_doubler

# outside CI: one run a band at tt to 3 us, high band code 37 and low band code 112, about 40 CPU-minutes each
settle: all layout
	$(SIGNOFF) sim benches/settle.toml settle --corner tt --at band=0 --at code=112 --out build/settle/low
	$(SIGNOFF) sim benches/settle.toml settle --corner tt --at band=1 --at code=37 --out build/settle/high

# outside CI: the phase-noise estimate in both bands at every corner, about 9 CPU-minutes
pnoise: all layout
	$(SIGNOFF) sim benches/pnoise.toml pnoise pnoise_high pnoise_doubler --corner tt,slow_cold,fast_hot --out build/pnoise

# the logic through the stock OpenROAD flow, as the flow bench runs it, about 5 CPU-minutes
logic-flow:
	$(PYTHON) benches/flow.py

# outside CI: the logic's power on transistors against the power bench's gate-level figure, about 8 CPU-minutes
logic-power: logic
	$(SIGNOFF) sim benches/logic_reference.toml logic_reference --corner tt --out build/logic_power

# the logic bench's model parameters, regenerated from block runs at tt
model-params: layout
	$(SIGNOFF) sim benches/model_params.toml model_params --corner tt --out build/model_params
	cp build/model_params/spec/model_params/tt/dl_vco_params.txt tests/cases/dl_vco_params_tt.txt

# outside CI: the runs behind the datasheet's plots, one at a time, about 22 CPU-minutes
datasheet-data: layout
	$(PYTHON) doc/plots/datasheet_data.py all

DATASHEET_PLOTS := frequency_vs_code_corners startup frequency_vs_vtune calibration_error

datasheet-plots:
	@for plot in $(DATASHEET_PLOTS); do $(PYTHON) doc/plots/$$plot.py || exit 1; done

# the datasheet's table of rows by corner, from a finished run of dawnlock's configuration
RUN_NAME ?= signoff run signoff/dawnlock.toml
performance-table:
	$(PYTHON) doc/performance_table.py build/signoff/dawnlock/spec/values.csv "$(RUN_NAME)"

# runs for the design review, recorded in doc/design_review.rst
review-steps:
	$(SIGNOFF) sim signoff/dawnlock.toml bank_steps --corner $(CORNER)

review-margin:
	@for corner in tt slow_cold fast_hot; do $(SIGNOFF) sim signoff/dawnlock.toml margin --corner $$corner || exit 1; done

review-prescaler:
	@for corner in tt slow_cold fast_hot; do $(SIGNOFF) sim signoff/dawnlock.toml prescaler --corner $$corner || exit 1; done

clean:
	rm -rf build

review-vtune:
	@for corner in tt slow_cold fast_hot; do for band in 0 1; do $(SIGNOFF) sim signoff/dawnlock.toml vtune --corner $$corner --at band=$$band || exit 1; done; done
