# CBSC cyclic converter: controller build, one conversion, the staircase, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := ip/cbsc_ctrl.sv benches/cbsc_ctrl_cosim.sv

.PHONY: all convert staircase controller layout setup test check crossed model-records plots behavioural datasheet clean

all: build/cbsc_ctrl.vvp

build/cbsc_ctrl.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

# drawn core: build/layout/cbsc_core.gds and its .mag views
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/cbsc_core.tcl

build/layout/cbsc_core.gds: layout/cbsc_core.tcl
	$(MAKE) layout

# one conversion of VIN at tt on the extracted core, with the code of an ideal converter (about 3 minutes)
VIN ?= 0.75

convert: all build/layout/cbsc_core.gds
	@echo "one conversion of $(VIN) V at tt on the extracted core, about 3 minutes"
	signoff sim benches/convert.toml convert --corner tt --samples 0 --at vin_level=$(VIN) --out build/convert

# the eight-code staircase at tt, eight conversions back to back (about 30 CPU minutes)
staircase: all build/layout/cbsc_core.gds
	@echo "eight conversions at tt on the extracted core, about 30 minutes"
	signoff sim signoff/cbsc_adc.toml staircase --corner tt --samples 0 --out build/staircase

# controller alone: its testbench and reset test in Icarus, then the stock flow (about 5 minutes)
controller:
	$(PYTHON) benches/controller/icarus.py benches/controller/cbsc_ctrl_bench.sv failures
	$(PYTHON) benches/controller/icarus.py benches/controller/cbsc_ctrl_reset.sv unknown_outputs
	$(PYTHON) benches/controller/flow.py

# Python packages of the tests
setup:
	$(PYTHON) -c "import pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest
	$(PYTHON) -c "import numpy" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy

test: setup
	$(PYTHON) -m pytest -q tests

check: all layout test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# block benches at the crossed corners, outside CI: a missed row still writes the record
CROSSED_BENCHES := block_ramps block_tdc_offset block_tdc_delay block_bit_comparator block_preset comparator_noise comparator_wake

crossed:
	-signoff sim corners/crossed.toml $(CROSSED_BENCHES) -j 2 --out build/crossed
	$(PYTHON) -m measure.crossed build/crossed corners/crossed.toml doc/crossed_corners.rst

# long model records from the model bench's measurement sets of the last sign-off run: a missing or
# unreadable set still writes its corner's record
MODEL_RUNS ?= build/signoff/cbsc_adc/spec

model-records: setup
	$(PYTHON) -m model.records $(MODEL_RUNS) --out doc/records

# behavioural converter for SoC simulation and its self-checking testbench
BEHAVIOURAL := ip/cbsc_ctrl.sv model/cbsc_adc_behavioural.sv model/cbsc_adc_behavioural_tb.sv

build/behavioural_tb.vvp: $(BEHAVIOURAL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $(BEHAVIOURAL)

behavioural: build/behavioural_tb.vvp
	vvp -n build/behavioural_tb.vvp

# datasheet plots from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

# one conversion of the controller against the behavioural stage, for the datasheet's timing diagram
TRACE := ip/cbsc_ctrl.sv model/cbsc_adc_behavioural.sv model/cbsc_adc_trace_tb.sv

build/timing_trace.txt: $(TRACE)
	mkdir -p build
	iverilog -g2012 -Wall -o build/cbsc_adc_trace.vvp $(TRACE)
	vvp -n build/cbsc_adc_trace.vvp +trace=$@

# doc/datasheet.md, its plots and the README's results table from the last sign-off runs and the
# model's records in doc/records (needs matplotlib)
SIGNOFF_RUNS ?= build/signoff

datasheet: build/timing_trace.txt
	$(PYTHON) doc/datasheet.py --signoff $(SIGNOFF_RUNS)

clean:
	rm -rf build
