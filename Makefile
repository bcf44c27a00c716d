# SILTRIMSAR build, tests and sign-off

PYTHON ?= python3
BUILD := build

.PHONY: all rtl generated check-generated test typ signoff pending clean

all: rtl generated

# compiled RTL for the cosimulation
rtl: $(BUILD)/rtl/siltrimsar_ctrl.vvp

$(BUILD)/rtl/siltrimsar_ctrl.vvp: rtl/siltrimsar_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# generated netlists and decks
generated:
	$(PYTHON) cells/cdac.py
	$(PYTHON) cells/ringosc.py
	$(PYTHON) benches/codes_deck.py

# regenerate into a scratch copy and compare with the committed files
check-generated:
	rm -rf $(BUILD)/regen && mkdir -p $(BUILD)/regen
	git ls-files -z | xargs -0 -I{} cp --parents {} $(BUILD)/regen
	cd $(BUILD)/regen && $(MAKE) --no-print-directory generated
	for f in cells/cdac.spice cells/ringosc.spice benches/codes.sp; do \
	  cmp $$f $(BUILD)/regen/$$f || { echo "$$f differs from its generator"; exit 1; }; \
	done
	echo "generated files match their generators"

test: rtl
	$(PYTHON) -m pytest -q tests

# the whole converter at the typical corner
typ: rtl
	signoff sim signoff/siltrimsar.toml codes --corner typ

signoff: rtl
	signoff run signoff/siltrimsar.toml

pending:
	cat signoff/pending

clean:
	rm -rf $(BUILD)
