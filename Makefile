PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl gds layout-png test function plots conformance-mismatch crossings
all: netlists rtl gds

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

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# unit tests, then every sign-off configuration
test: all
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the whole front end at the typical corner, with its transfer
function: all
	signoff sim signoff/eldlogratio.toml function --corner tt

# datasheet curves from the last whole run
plots:
	python3 doc/plots.py build/signoff/eldlogratio/spec

# runs kept outside CI, whose results are recorded in doc/datasheet.md
conformance-mismatch: all
	signoff sim signoff/eldlogratio.toml conformance --corner tt --samples 30

crossings: all
	signoff sim signoff/eldlogratio.toml function --corner fast --at vdd=1.08
	signoff sim signoff/eldlogratio.toml function --corner slow --at temp=70
	signoff sim signoff/eldlogratio.toml function --corner slow --at vdd=1.32
