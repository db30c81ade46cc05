PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# the project's own python environment, made from requirements.txt on first use; signoff
# runs the benches' scripts as python3, so the environment leads the path of every recipe
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all python netlists rtl gds layout-png test function plots conformance-mismatch crossings layout-rules function-mismatch function-isolate gain-startup flow sampling supply-mismatch
all: python netlists rtl gds

python: $(VENV)/ready

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

gds: build/gds/logstage.gds

# the log stage, drawn by its magic script in batch
build/gds/logstage.gds: layout/logstage.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/logstage.log 2>&1 || { tail -20 build/gds/logstage.log; exit 1; }
	@grep '^logstage:' build/gds/logstage.log
	@test -s $@

# picture of the drawn log stage for the docs
layout-png: doc/layout.png

doc/layout.png: build/gds/logstage.gds doc/layout_png.py
	klayout -zz -r doc/layout_png.py -rd gds=$< -rd png=$@

# xschem needs a .xschem folder in HOME and a private undo store when runs overlap
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the log stage's netlist carries copies of its leaves
build/xschem/logstage.spice: cells/logota.sch cells/logcmfb.sch cells/transdiodes.sch $(wildcard cells/*.sym)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# unit tests, the own layout rules, then every sign-off configuration
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory layout-rules
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# own measure of LU.b and of the space beside wide metal; the gds comes from `make gds`
layout-rules: build/gds/logstage.gds python
	$(PYTHON) layout/rules.py $< logstage

# the sequencer through the kit's OpenROAD flow, as bench flow runs it
flow: python
	bash flow/run.sh build/flow

# the whole front end at the typical corner, with its transfer
function: all
	signoff sim signoff/eldlogratio.toml function --corner tt

# datasheet curves from the last whole run
plots: python
	$(PYTHON) doc/plots.py build/signoff/eldlogratio/spec

# runs kept outside CI, whose results are recorded in doc/datasheet.md
conformance-mismatch: all
	signoff sim signoff/eldlogratio.toml conformance --corner tt --samples 30
	signoff sim signoff/eldlogratio.toml conformance --corner slow --samples 30
	signoff sim signoff/eldlogratio.toml conformance --corner fast --samples 30
	signoff sim crossings/eldlogratio.toml conformance --corner ff_1v32_0c --samples 30

# the adc's sampling capacitors switched onto the outputs, at Iy 20 nA and 400 nA against 125 nA
sampling: all
	for corner in tt slow fast; do \
		signoff sim signoff/eldlogratio.toml sampling --corner $$corner || exit 1; \
		signoff sim signoff/eldlogratio.toml sampling --corner $$corner --at iy=400n || exit 1; \
	done

supply-mismatch: all
	signoff sim signoff/eldlogratio.toml ripple --corner tt --samples 30

function-mismatch: all
	signoff sim signoff/eldlogratio.toml function --corner slow --samples 30
	$(PYTHON) doc/samples.py build/signoff/eldlogratio.sim.function/spec/function

# the worst samples of function-mismatch again, each with the mismatch of one block taken out
WORST_SAMPLES ?= 21 11
MISMATCH_BLOCKS ?= bias testpath logstage logstage:xota_ logstage:xcmfb_ gainamp gaindivider
function-isolate: python
	$(PYTHON) doc/block_mismatch.py build/isolate \
		$(foreach sample,$(WORST_SAMPLES),build/signoff/eldlogratio.sim.function/spec/function/slow_sample_$(sample)) \
		-- $(MISMATCH_BLOCKS)

# each crossing runs the whole circuit, the output room, then the operating point with vcm, the
# iref pin, the output common mode and the margins of both stages; every case runs, and a case
# whose command fails or misses a row is named at the end
CROSSINGS := ss_1v08_0c ss_1v08_70c ss_1v32_0c ss_1v32_70c ff_1v08_0c ff_1v08_70c ff_1v32_0c ff_1v32_70c fast_wcs slow_bcs
crossings: all
	@failed=""; \
	for corner in $(CROSSINGS); do \
		for bench in function room stability; do \
			signoff sim crossings/eldlogratio.toml $$bench --corner $$corner || failed="$$failed $$bench:$$corner"; \
		done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings with a failed command or a missed row:$$failed"; exit 1; fi

# gain stage alone from a supply ramp at typical; GAIN_CELLS may name other netlists of gainamp and gaindivider
GAIN_CELLS ?= build/xschem/gainamp.spice build/xschem/gaindivider.spice
GAINSTART_DIR ?= build/gainstart/run
gain-startup: python netlists
	@mkdir -p $(GAINSTART_DIR)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(GAINSTART_DIR)/
	echo 'set num_threads=1' >> $(GAINSTART_DIR)/.spiceinit
	cat build/xschem/bias.spice $(GAIN_CELLS) > $(GAINSTART_DIR)/cells.spice
	cd $(GAINSTART_DIR) && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/gainstart.sp > run.log
	grep -E '^[a-z0-9_]+ = ' $(GAINSTART_DIR)/run.log
	$(PYTHON) benches/gainstart.py $(GAINSTART_DIR)
