# Postherm

PYTHON ?= python3
IVERILOG ?= iverilog
CONFIG := signoff/postherm.toml
RTL := rtl/postherm_cal.sv
BUILD := build
DRAWN := ota cmfb trim_dac
GDS := $(DRAWN:%=$(BUILD)/gds/%.gds)
GATES := $(BUILD)/flow/postherm_cal_cells.spice

.PHONY: all rtl model layout flow rules channel test unit rtl-test signoff crossings review views ends
.PHONY: model-records logic-supply plots clean

all: rtl model layout flow

# compile the calibration logic for d_cosim
rtl: $(BUILD)/rtl/postherm_cal.vvp

$(BUILD)/rtl/postherm_cal.vvp: $(RTL)
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -o $@ $(RTL)

# compile the channel's Verilog-A model
model: $(BUILD)/model/postherm.osdi

$(BUILD)/model/postherm.osdi: model/postherm.va
	mkdir -p $(BUILD)/model
	openvaf model/postherm.va -o $@

# draw the amplifier blocks
layout: $(GDS)

$(GDS): layout/draw.py $(DRAWN:%=layout/%.py)
	$(PYTHON) layout/draw.py $(DRAWN)

# calibration logic through the stock OpenROAD flow, then its routed netlist as SPICE
flow:
	$(PYTHON) -m postherm.flow
	$(PYTHON) -m postherm.gate_netlist

# routed netlist for the power-up bench's logic current, made once
$(GATES): $(RTL) $(wildcard flow/*)
	$(PYTHON) -m postherm.flow
	$(PYTHON) -m postherm.gate_netlist

# the kit's latch-up tie distance and wide-line spaces, measured on the drawn blocks
rules: layout
	$(PYTHON) -m postherm.kit_rules $(GDS)

# channel at typical: temperature sweep and power-up with the logic
channel: rtl layout $(GATES)
	signoff sim $(CONFIG) sweep --corner tt --samples 0
	signoff sim $(CONFIG) powerup --corner tt

# measurement and logic tests, then the whole sign-off
test: unit rtl-test rules signoff

unit: rtl model
	$(PYTHON) -m pytest -q tests

rtl-test:
	sh tests/rtl/run.sh reset_test unknown_outputs wrong_reset_levels
	sh tests/rtl/run.sh cal_tb failures

signoff: rtl model layout flow
	status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# corners outside CI (results kept in doc/crossings.md)
crossings: rtl layout $(GATES)
	$(PYTHON) -m postherm.crossings doc/crossings.md

# design-review runs outside CI (results kept in doc/review_runs.md)
review: rtl layout $(GATES)
	$(PYTHON) -m postherm.review doc/review_runs.md

# every row on the schematics beside the last sign-off run's extracted figures (doc/views.md)
views: rtl layout $(GATES)
	$(PYTHON) -m postherm.views doc/views.md

# every channel bench at the supply and temperature ends of each corner (doc/ends.md)
ends: rtl layout $(GATES)
	$(PYTHON) -m postherm.ends doc/ends.md

# model records outside CI: the fitted model's transfer at 0.1 C steps and 1,000 calibrations
# at each corner, then the records document from both section files
model-records: rtl model layout
	status=0; \
	$(PYTHON) -m postherm.model_records transfer doc/model_records_transfer.md || status=1; \
	$(PYTHON) -m postherm.calibration_record doc/model_records_calibration.md || status=1; \
	$(PYTHON) -m postherm.model_records join doc/model_records.md || status=1; \
	exit $$status

# the logic's supply current through the whole calibration, from the routed netlist in
# transistors, outside CI because one corner takes a quarter of an hour
logic-supply: flow
	mkdir -p $(BUILD)/logic_supply
	printf 'include = "signoff/postherm.toml"\n\n[[bench]]\nname = "logic_supply"\ndeck = "benches/logic_supply.sp"\npost = "python3 -m postherm.post logic_supply"\nminutes = 60\n' \
		> $(BUILD)/logic_supply/logic_supply.toml
	signoff sim $(BUILD)/logic_supply/logic_supply.toml logic_supply --corner tt,ss_cold,ff_hot \
		--samples 0 -j 2 --out $(BUILD)/logic_supply/run

# datasheet curves from the last sign-off run
plots: layout
	$(PYTHON) -m postherm.plots build/signoff/postherm/spec doc/plots
	$(PYTHON) layout/plot.py doc/plots $(GDS)

clean:
	rm -rf $(BUILD)
