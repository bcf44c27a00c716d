# SILTRIMSAR build, tests and sign-off

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
BUILD := build

.PHONY: all rtl generated check-generated test typ signoff pending clean blocks crossings trim-hold trim-crossings layout extract rules flow plots

all: rtl generated

# compiled RTL for the cosimulation
rtl: $(BUILD)/rtl/siltrimsar_ctrl.vvp

$(BUILD)/rtl/siltrimsar_ctrl.vvp: rtl/siltrimsar_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# generated netlists
generated:
	$(PYTHON) cells/cdac.py
	$(PYTHON) cells/ringosc.py

# regenerate into a scratch copy and compare with the committed files
check-generated:
	rm -rf $(BUILD)/regen && mkdir -p $(BUILD)/regen
	git ls-files -z | xargs -0 -I{} cp --parents {} $(BUILD)/regen
	cd $(BUILD)/regen && $(MAKE) --no-print-directory generated
	for f in cells/cdac.spice cells/ringosc.spice cells/ringosc_wires.spice; do \
	  cmp $$f $(BUILD)/regen/$$f || { echo "$$f differs from its generator"; exit 1; }; \
	done
	echo "generated files match their generators"

# decision-core layout from the kit's PCells
layout: $(BUILD)/gds/decision_core.gds

$(BUILD)/gds/decision_core.gds: layout/decision_core.py cells/decision_core.spice cells/comparator.spice \
  cells/timecomp.spice cells/ringosc.spice cells/biasref.spice
	$(PYTHON_EXE) layout/decision_core.py

# space beside wide metal, which the kit's DRC deck does not hold
rules: $(BUILD)/gds/decision_core.gds
	$(PYTHON_EXE) layout/wide_metal.py $<

# extracted decision core with its fingers merged, for the converter's benches
extract: $(BUILD)/extracted/decision_core_merged.spice

$(BUILD)/extracted/decision_core_merged.spice: $(BUILD)/gds/decision_core.gds layout/merge_fingers.py
	signoff extract signoff/decision_core.toml decision_core
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/decision_core.spice $@

test: rtl
	$(PYTHON) -m pytest -q tests

# the whole converter at the typical corner
typ: rtl extract $(BUILD)/flow/routed_delays.spice
	signoff sim signoff/siltrimsar.toml codes --corner typ

signoff: rtl extract $(BUILD)/flow/routed_delays.spice
	signoff run signoff/siltrimsar.toml

# decision-core timing at the five corners and ten samples, outside the sign-off
blocks: extract
	mkdir -p $(BUILD)/blocks
	status=0; \
	signoff sim benches/blocks.toml core_timing -j 1 --corner typ,slow_cold,slow_hot,fast_cold,fast_hot \
	  --out $(BUILD)/signoff/blocks.sim.core_timing.corners || status=1; \
	signoff sim benches/blocks.toml core_timing -j 1 --corner typ --samples 10 \
	  --out $(BUILD)/signoff/blocks.sim.core_timing.samples || status=1; \
	$(PYTHON) benches/core_timing_summary.py $(BUILD)/signoff/blocks.sim.core_timing.corners \
	  $(BUILD)/signoff/blocks.sim.core_timing.samples $(BUILD)/blocks/core_timing.txt || status=1; \
	exit $$status

# each block's shortest bench at the three crossings, outside the sign-off
CROSSINGS := slow_cold_fast_passives,slow_hot_fast_passives,fast_hot_low_supply
crossings: extract
	signoff sim benches/blocks.toml sampler_track dac_settle comparator_delay timecomp ring_period startup \
	  --corner $(CROSSINGS) --out $(BUILD)/signoff/blocks.sim.crossings

# The code that the procedure chooses at typ, from the model bench there,
# held at 0 and 85 C and at 1.08 and 1.32 V, outside the sign-off. The three
# runs go side by side, the temperature run with both of its points at once.
HOLD := $(BUILD)/signoff/blocks.sim.trim_hold
trim-hold: extract
	rm -rf $(HOLD)
	signoff sim signoff/siltrimsar.toml model --corner typ --out $(HOLD)/chosen
	code=$$(sed -n 's/^code = //p' $(HOLD)/chosen/spec/model/typ/command.log); \
	[ -n "$$code" ] || { echo "the model bench at typ printed no code"; exit 1; }; \
	echo "holding code $$code"; \
	TRIM_HOLD_CODE=$$code signoff sim benches/blocks.toml trim_hold --corner typ --at temp=0,85 \
	  --out $(HOLD)/temperature > $(HOLD)/temperature.log 2>&1 & first=$$!; \
	TRIM_HOLD_CODE=$$code signoff sim benches/blocks.toml trim_hold --corner typ --at vdd=1.08 --at vref=1.08 \
	  --out $(HOLD)/low_supply > $(HOLD)/low_supply.log 2>&1 & second=$$!; \
	TRIM_HOLD_CODE=$$code signoff sim benches/blocks.toml trim_hold --corner typ --at vdd=1.32 --at vref=1.32 \
	  --out $(HOLD)/high_supply > $(HOLD)/high_supply.log 2>&1 & third=$$!; \
	status=0; \
	wait $$first || status=1; wait $$second || status=1; wait $$third || status=1; \
	cat $(HOLD)/temperature.log $(HOLD)/low_supply.log $(HOLD)/high_supply.log; \
	exit $$status

# The trim bench at the crossings of supply and temperature that the ranges
# allow, outside the sign-off, the six runs side by side.
TRIM_CROSS := $(BUILD)/signoff/blocks.sim.trim_crossings
trim-crossings: extract
	rm -rf $(TRIM_CROSS) && mkdir -p $(TRIM_CROSS)
	status=0; pids=""; \
	for run in "fast_low_supply_hot fast_hot vdd=1.08 vref=1.08" \
	           "typ_high_supply_hot typ temp=85 vdd=1.32 vref=1.32" \
	           "slow_high_supply_hot slow_hot vdd=1.32 vref=1.32" \
	           "fast_low_supply_cold fast_cold vdd=1.08 vref=1.08" \
	           "typ_low_supply_cold typ temp=0 vdd=1.08 vref=1.08" \
	           "slow_high_supply_cold slow_cold vdd=1.32 vref=1.32"; do \
	  set -- $$run; name=$$1; corner=$$2; shift 2; \
	  ats=""; for at in "$$@"; do ats="$$ats --at $$at"; done; \
	  signoff sim signoff/siltrimsar.toml trim --corner $$corner --samples 0 $$ats \
	    --out $(TRIM_CROSS)/$$name > $(TRIM_CROSS)/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in $(TRIM_CROSS)/*.log; do echo "== $$log"; tail -n 5 $$log; done; \
	exit $$status

# logic through the stock OpenROAD flow, fresh each time
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/$(BUILD)/flow
FLOW_DESIGN := ihp-sg13g2/siltrimsar/base

flow:
	rm -rf $(FLOW_WORK)
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(FLOW_WORK) NUM_CORES=2 finish
	RESULTS_DIR=$(FLOW_WORK)/results/$(FLOW_DESIGN) REPORTS_DIR=$(FLOW_WORK)/reports/$(FLOW_DESIGN) \
	  CLOCK_TO_OUTPUT_TABLE=$(FLOW_WORK)/clock_to_output_typ.txt \
	  FLOW_HOME=$(FLOW_HOME) openroad -threads 2 -no_init -exit flow/power.tcl
	cat $(FLOW_WORK)/clock_to_output.txt $(FLOW_WORK)/clock_to_output_typ.txt
	$(PYTHON) flow/routed_delays.py $(FLOW_WORK)/clock_to_output.txt $(FLOW_WORK)/clock_to_output_typ.txt \
	  --out $(FLOW_WORK)/routed_delays.spice

# the routed delays and power that the codes bench reads, made once
$(BUILD)/flow/routed_delays.spice: rtl/siltrimsar_ctrl.sv flow/config.mk flow/constraint.sdc
	$(MAKE) --no-print-directory flow

# datasheet curves from the model bench's fits of the last sign-off run
plots:
	$(PYTHON) doc/plots.py $(BUILD)/signoff/siltrimsar/spec/model

pending:
	cat signoff/pending

clean:
	rm -rf $(BUILD)
