# arlen-rms build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_AT := --at vrms=0.1 --at fin=50e3 --at rng=0

.PHONY: all logic flow layout tap-nwell schematics netlists bench dcmatch crossings model-params model-sweeps test test-scripts signoff clean

all: logic layout netlists

# synthesise the control logic to gates and write them as XSPICE models for the transistor benches
logic: build/logic/rms_ctrl.spice

build/logic/rms_ctrl.spice: rtl/rms_ctrl.sv tools/rms_ctrl_gates.ys tools/xspice_logic.py
	mkdir -p build/logic
	yosys -q -l build/logic/rms_ctrl_gates.log tools/rms_ctrl_gates.ys
	$(PYTHON) tools/xspice_logic.py build/logic/rms_ctrl_gates.json rms_ctrl $@

# place and route the control logic on sky130hd and time it at the slow and fast corners
flow:
	flow/run_flow.sh

# draw the squarer/divider core; its LVS schematic is the netlist of xschem/rms_sqdiv.sch
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout: build/layout/rms_sqdiv.gds

build/layout/rms_sqdiv.gds: layout/rms_sqdiv.py
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/rms_sqdiv.py $@

# run the kit's rule difftap.11 (p+ tap to n-well) on the drawn core, since signoff's DRC deck does not hold it
tap-nwell: build/layout/rms_sqdiv.gds
	rm -f build/layout/tap_nwell.lyrdb
	klayout -b -r layout/tap_nwell.drc -rd input=$(abspath $<) -rd report=$(abspath build/layout/tap_nwell.lyrdb)
	@test -s build/layout/tap_nwell.lyrdb || { echo "tap-nwell: no report was written"; exit 1; }

# render the layout picture of the datasheet
doc/rms_sqdiv_layout.png: build/layout/rms_sqdiv.gds layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< $@

# type out the regular arrays again after a change to a generator
schematics:
	cd xschem && $(PYTHON) gen_rms_sqdiv.py rms_sqdiv.sch
	cd xschem && $(PYTHON) gen_rms_avg.py rms_avg.sch
	cd xschem && $(PYTHON) gen_rms_gref.py rms_gref.sch

# netlist each schematic to its own .subckt alone
# The block symbols carry spice_primitive=true, so a level calls its blocks and never copies them in.
# xschem needs $HOME/.xschem to exist, which an empty HOME lacks.
BLOCKS := rms_bias rms_vi rms_sqdiv rms_avg rms_gref rms_afe arlen_rms
NETLISTS := $(BLOCKS:%=build/netlists/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	mkdir -p build/netlists "$$HOME/.xschem"
	rm -f $@
	$(XSCHEM) -o build/netlists -N $*.spice $< > build/netlists/$*.log 2>&1 \
		|| { cat build/netlists/$*.log; exit 1; }
	@if grep -qi "error\|not found" build/netlists/$*.log; then cat build/netlists/$*.log; rm -f $@; exit 1; fi
	@test "$$(grep -ci '^\.subckt' $@)" = 1 && grep -qi '^\.subckt $* ' $@ \
		|| { echo "$@ must hold the .subckt $* alone"; rm -f $@; exit 1; }

# run the main bench at the typical corner
bench: logic layout netlists
	signoff sim signoff/arlen_rms.toml rms_error --corner tt --samples 0 $(MAIN_AT)

# step each device's threshold by its own sigma, one block at a time
DCMATCH := $(PYTHON) tools/dcmatch.py signoff/arlen_rms.toml --label "make dcmatch" --jobs 4
dcmatch: logic layout netlists
	$(DCMATCH) rms_sqdiv_law --block rms_sqdiv --path xdut --figure law_err_pct \
		--at level=0.1 --at fin=50e3 --at pulse=0 --at chop=1 --at periods=6 --out build/dcmatch/rms_sqdiv
	$(DCMATCH) rms_avg_ratio --block rms_avg --path x1 \
		--figure ifb_ratio_err_pct_tenth --figure ifb_ratio_err_pct_fs --out build/dcmatch/rms_avg_ratio
	$(DCMATCH) rms_avg_delta --block rms_avg --path x1 --figure offset_pa --figure delta_pct \
		--at level=0.1 --at boost_on=0 --out build/dcmatch/rms_avg_delta
	$(DCMATCH) rms_gref_ref --block rms_gref --path x1 \
		--figure scale_err_pct_tenth --figure scale_err_pct_fs --figure iref_r_v --at vhold=0.9 --out build/dcmatch/rms_gref
	$(DCMATCH) rms_vi_gm --block rms_vi --path x1 --figure io_dc_ua --at rng=0 --at chop=1 --out build/dcmatch/rms_vi
	$(DCMATCH) rms_bias_copy --block rms_bias --path x1 --figure copy_err_gref_pct --out build/dcmatch/rms_bias

# run the block benches and the whole detector once at the crossings of the specification's ranges
CROSSINGS := slow_cold_hv,fast_hot_lv,slow_low_passives,fast_high_passives
BLOCK_BENCHES := rms_bias_copy rms_vi_gm rms_vi_swing rms_sqdiv_law rms_sqdiv_headroom rms_sqdiv_pole \
	rms_avg_delta rms_avg_gm rms_gref_ref rms_gref_startup
crossings: logic layout netlists
	-signoff sim benches/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out build/crossings/blocks
	-signoff sim benches/crossings.toml rms_error --corner $(CROSSINGS) --samples 0 \
		--at vrms=0.01,0.1 --at fin=50e3 --at rng=0 --out build/crossings/detector

# take the model's typical parameters from the block runs of the model bench, then sweep the model
MODEL_PARAMS := model/params/tt.txt
MODEL_RUN := build/model_params/spec/model/tt_rng_0.0_vrms_0.1
model-params: logic layout netlists
	rm -rf build/model_params
	signoff sim signoff/arlen_rms.toml model --corner tt --samples 0 --at vrms=0.1 --at rng=0 --out build/model_params
	mkdir -p model/params
	{ echo "# copied by make model-params from $(MODEL_RUN) at commit $$(git rev-parse --short HEAD)"; \
		cat $(MODEL_RUN)/params_tt.txt; } > $(MODEL_PARAMS)

model-sweeps:
	$(PYTHON) tools/model_sweeps.py $(MODEL_PARAMS)

# run the script tests and the drawn core's p+ tap rule, then sign off every configuration
test: test-scripts tap-nwell signoff

test-scripts:
	$(PYTHON) tests/test_rms_error.py

signoff: logic layout netlists
	@failed=""; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed on:$$failed"; exit 1; fi

clean:
	rm -rf build
