# Elvaquad build and checks

PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

BUILD := build
RTL := $(wildcard rtl/*.sv)
COMPILER := $(wildcard python/elvaquad/*.py)
STEP_PROGRAMME := lowpass --f0 62500 --q 1 --gain 1 --fs 1e6

export PYTHONPATH := $(CURDIR)/python

.PHONY: all flow controller-picture run layout extracted layout-picture cosim model logic-bench reset-test synth test-python step signoff pending test crossings clean cal-test-image cal-check

all: layout extracted cosim model $(BUILD)/logic_bench.vvp $(BUILD)/reset_test.vvp

cosim: $(BUILD)/step_logic.vvp

$(BUILD):
	mkdir -p $(BUILD)

# Drawn core cells
LAYOUTS := $(BUILD)/gds/ota.gds $(BUILD)/gds/branch.gds

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/draw_core.py layout/miller_resistor.gds | $(BUILD)
	$(PYTHON) layout/draw_core.py $(BUILD)/gds

# Extracted core for the whole circuit
# Magic writes every finger as its own device and every small coupling as its own capacitor, which
# tripled the CPU of the step bench. The reduced netlist merges the fingers and takes couplings
# under 0.2 fF to ground. The branch keeps every coupling of its plates and summing node, because
# grounding them moved its charge per conversion by up to 0.3 LSB.
EXTRACTED := $(BUILD)/extracted/reduced/ota.spice $(BUILD)/extracted/reduced/branch.spice
KEEP_branch := a1,a2,b1,b2,vsum

extracted: $(EXTRACTED)

# signoff/branch.toml names the reduced branch as its netlist, so its extraction runs with that entry
# emptied
$(BUILD)/extracted/reduced/%.spice: $(BUILD)/gds/%.gds cells/%.spice layout/reduce_extracted.py
	mkdir -p $(dir $@)
	signoff extract signoff/$*.toml $(if $(filter branch,$*),-D branch_netlist=) $*
	$(PYTHON) layout/reduce_extracted.py $(if $(KEEP_$*),--keep $(KEEP_$*)) $(BUILD)/extracted/$*.spice $@

# Pictures of the drawn cells for the documents, with KLayout's Python module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout-picture: $(LAYOUTS)
	$(KLAYOUT_PYTHON) layout/render_png.py $(BUILD)/gds/ota.gds doc/ota_layout.png
	$(KLAYOUT_PYTHON) layout/render_png.py $(BUILD)/gds/branch.gds doc/branch_layout.png

# Routed controller, after make flow
controller-picture:
	$(KLAYOUT_PYTHON) layout/render_png.py $(BUILD)/flow/results/sky130hd/elvaquad_ctrl/base/6_final.gds doc/controller_layout.png 560 560

# Default step programme
$(BUILD)/step_program.json $(BUILD)/step_program.svh: $(COMPILER) | $(BUILD)
	$(PYTHON) -m elvaquad.compiler $(STEP_PROGRAMME) --json $(BUILD)/step_program.json --svh $(BUILD)/step_program.svh

$(BUILD)/step_logic.vvp: $(RTL) benches/logic/step_host.sv $(BUILD)/step_program.svh
	$(IVERILOG) -g2012 -I $(BUILD) -s step_host -o $@ $(RTL) benches/logic/step_host.sv

# Test decision on the whole circuit, one case an image (make cal-check)
CAL_TEST_BRANCH ?= 1
CAL_TEST_CODE ?= 0

$(BUILD)/cal_test/cosim.spice: benches/controller_cosim.spice | $(BUILD)
	mkdir -p $(dir $@)
	sed -e 's#build/step_logic.vvp#build/cal_test/logic.vvp#' -e 's#controller_cosim#cal_test_cosim#g' $< > $@

cal-test-image: $(BUILD)/cal_test/cosim.spice
	$(IVERILOG) -g2012 -DTEST_BRANCH=$(CAL_TEST_BRANCH) -DTEST_CODE=$(CAL_TEST_CODE) -s cal_test_host \
		-o $(BUILD)/cal_test/logic.vvp $(RTL) benches/logic/cal_test_host.sv

# Four test decisions at tt on transistors and on the model, outside CI (about an hour of CPU)
cal-check: model extracted
	$(PYTHON) -m elvaquad.cal_check

# Controller with the real-number model
MODEL := model/elvaquad_model.sv

$(BUILD)/model_run.vvp: $(RTL) $(MODEL) benches/logic/model_run.sv | $(BUILD)
	$(IVERILOG) -g2012 -s model_run -o $@ $(RTL) $(MODEL) benches/logic/model_run.sv

# Branch weights of the model alone
$(BUILD)/model_sweep.vvp: $(MODEL) benches/logic/model_sweep.sv | $(BUILD)
	$(IVERILOG) -g2012 -s model_sweep -o $@ $(MODEL) benches/logic/model_sweep.sv

model: $(BUILD)/model_run.vvp $(BUILD)/model_sweep.vvp

# Default programme on the model, with its step and frequency response plots
run: model
	$(PYTHON) -m elvaquad.main

# Controller bench, with calibration runs on the model
$(BUILD)/logic_bench.vvp: $(RTL) $(MODEL) benches/logic/ctrl_tb.sv benches/logic/cal_tb.sv | $(BUILD)
	$(IVERILOG) -g2012 -s ctrl_tb -o $@ $(RTL) $(MODEL) benches/logic/cal_tb.sv benches/logic/ctrl_tb.sv

logic-bench: $(BUILD)/logic_bench.vvp
	$(VVP) -n $(BUILD)/logic_bench.vvp

# Reset test
$(BUILD)/reset_test.vvp: $(RTL) benches/logic/reset_tb.sv | $(BUILD)
	$(IVERILOG) -g2012 -s reset_tb -o $@ $(RTL) benches/logic/reset_tb.sv

reset-test: $(BUILD)/reset_test.vvp
	$(VVP) -n $(BUILD)/reset_test.vvp

# Controller place and route, timed at the slow and fast libraries
flow:
	bash flow/run.sh

# Synthesis check, which fails on any latch
synth: | $(BUILD)
	$(YOSYS) -q -l $(BUILD)/synth.log -p "read_slang $(RTL); synth -top elvaquad_ctrl; select -assert-none t:*latch* t:*LATCH*; stat"
	grep -A40 "Printing statistics" $(BUILD)/synth.log | grep -i "cells" | head -1

test-python:
	$(PYTHON) -m pytest -q tests

# Default programme on the whole circuit at tt
step: cosim extracted
	signoff sim signoff/elvaquad.toml step --corner tt

# Sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Shortest bench of each block at the crossings of the ranges, outside CI
CROSSING_BENCHES := startup ota pm branch comparator highpass
CROSSING_CORNERS := ss_cold_passives_low ff_hot_low_supply tt_passives_high tt_passives_low

# Benches run side by side, each one's corners in turn, because a bench's run folder is shared
crossings: all
	mkdir -p $(BUILD)/crossings
	@echo $(CROSSING_BENCHES) | tr ' ' '\n' | xargs -P 3 -I BENCH sh -c 'for corner in $(CROSSING_CORNERS); do \
		signoff sim benches/crossings.toml BENCH --corner $$corner > $(BUILD)/crossings/BENCH.$$corner.log 2>&1; \
		echo "BENCH $$corner exit $$?"; done'
	@grep -H " = " $(BUILD)/crossings/*.log | sed 's#$(BUILD)/crossings/##'

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: all test-python signoff pending

clean:
	rm -f $(LAYOUTS)
	rm -f $(BUILD)/step_logic.vvp $(BUILD)/step_program.json $(BUILD)/step_program.svh
	rm -f $(BUILD)/logic_bench.vvp $(BUILD)/reset_test.vvp $(BUILD)/synth.log
