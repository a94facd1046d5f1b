# CBSC cyclic converter: controller build, one conversion set, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := ip/cbsc_ctrl.sv benches/cbsc_ctrl_cosim.sv

.PHONY: all convert controller layout setup test check crossed plots clean

all: build/cbsc_ctrl.vvp

build/cbsc_ctrl.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

# drawn core: build/layout/cbsc_core.gds and its .mag views
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/cbsc_core.tcl

# one staircase set at tt, with its codes
convert: all
	signoff sim signoff/cbsc_adc.toml staircase --corner tt --samples 0

# controller alone: its testbench and reset test in Icarus, then the stock flow (about 5 minutes)
controller:
	$(PYTHON) benches/controller/icarus.py benches/controller/cbsc_ctrl_bench.sv failures
	$(PYTHON) benches/controller/icarus.py benches/controller/cbsc_ctrl_reset.sv unknown_outputs
	$(PYTHON) benches/controller/flow.py

# Python packages of the tests
setup:
	$(PYTHON) -c "import pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest

test: setup
	$(PYTHON) -m pytest -q tests

check: all layout test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# block benches at the crossed corners, outside CI: a missed row still writes the record
CROSSED_BENCHES := block_ramps block_tdc_offset block_tdc_delay block_bit_comparator block_preset comparator_noise

crossed:
	-signoff sim corners/crossed.toml $(CROSSED_BENCHES) -j 2 --out build/crossed
	$(PYTHON) -m measure.crossed build/crossed corners/crossed.toml doc/crossed_corners.rst

# datasheet plots from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
