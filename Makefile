# DAPPLE-TRIP build and checks

SIGNOFF_CONFIG := signoff/dapple_trip.toml
BUILD := build
IVERILOG ?= iverilog

.PHONY: all deps rtl layout kit-rules flow trip test signoff crossings plots clean

all: rtl

# calibration logic for d_cosim: COUNT = 4 in the trip bench, 64 in the product
RTL_COUNTS := 4 64

rtl: $(foreach count,$(RTL_COUNTS),$(BUILD)/rtl/dt_calibration_count$(count).vvp)

$(BUILD)/rtl/dt_calibration_count%.vvp: rtl/dt_calibration.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s dt_calibration -Pdt_calibration.COUNT=$* -o $@ $<

# drawn first stage, from the kit's PCells
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_GDS := $(BUILD)/layout/dt_comparator.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/dt_comparator.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd output=$@ -r layout/dt_comparator.py

# the kit's LU.b and wide-line spacing rules, measured on the drawn first stage by our own script
kit-rules: deps layout
	python3 layout/kit_rules.py $(LAYOUT_GDS)

# calibration logic through the kit's OpenROAD flow to detailed route, COUNT = 64
flow:
	python3 flow/run_flow.py --work $(BUILD)/flow

# Python packages that the benches and tests import
deps:
	python3 -m pip install --quiet --disable-pip-version-check numpy pytest klayout

# main job: the whole channel at the typical corner
trip: deps rtl layout
	signoff sim $(SIGNOFF_CONFIG) trip --corner typ --samples 2

test: deps rtl kit-rules
	python3 -m pytest -q tests

signoff: rtl layout
	signoff run $(SIGNOFF_CONFIG)

# each block's shortest bench once, with passives against transistors at opposite ends
CROSSING_BENCHES := delay noise divider switch word_change
crossings: rtl layout
	mkdir -p $(BUILD)/crossings
	{ cat $(SIGNOFF_CONFIG); sed -n '/^\[\[corner\]\]/,/^params/p' signoff/dt_crossings.toml; } > $(BUILD)/crossings/crossings.toml
	signoff sim $(BUILD)/crossings/crossings.toml $(CROSSING_BENCHES) --corner fast_passives_slow,slow_passives_fast \
		--out $(BUILD)/crossings/out > $(BUILD)/crossings/summary.txt; status=$$?; cat $(BUILD)/crossings/summary.txt; exit $$status

# datasheet plots from the last sign-off run's folders
plots: deps
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 benches/plots.py

clean:
	rm -rf $(BUILD)
