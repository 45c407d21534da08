# arlen-rms build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_AT := --at vrms=0.1 --at fin=50e3 --at rng=0

.PHONY: all logic netlists bench test test-scripts signoff clean

all: logic

# compile the control logic for ngspice's d_cosim
logic: build/rms_ctrl.vvp

build/rms_ctrl.vvp: rtl/rms_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# type out the regular arrays again after a change to a generator
netlists:
	$(PYTHON) circuit/gen_rms_sqdiv.py circuit/rms_sqdiv.spice
	$(PYTHON) circuit/gen_rms_avg.py circuit/rms_avg.spice
	$(PYTHON) circuit/gen_rms_gref.py circuit/rms_gref.spice

# run the main bench at the typical corner
bench: logic
	signoff sim signoff/arlen_rms.toml rms_error --corner tt --samples 0 $(MAIN_AT)

# run the script tests, then sign off every configuration
test: test-scripts signoff

test-scripts:
	$(PYTHON) tests/test_rms_error.py

signoff: logic
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
