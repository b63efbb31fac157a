SHELL := /bin/bash
CONFIG := signoff/laishape.toml
LIMITS := signoff/laishape.limits.toml
CORNER ?= tt
PDK ?= sky130A

.PHONY: all logic test test-logic test-measures test-setup channel peaking-mismatch crossings check-kit check-corner signoff clean

all: logic

logic: build/logic/cal_ctrl.vvp

build/logic/cal_ctrl.vvp: rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/logic/cal_ctrl_tb.vvp: rtl/cal_ctrl.sv tests/cal_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

check-kit:
	@if [ -z "$$PDK_ROOT" ]; then echo "error: PDK_ROOT is not set" >&2; exit 2; fi
	@if [ ! -f "$$PDK_ROOT/$(PDK)/libs.tech/combined/sky130.lib.spice" ]; then \
	  echo "error: no kit $(PDK) under $$PDK_ROOT (its combined ngspice models are missing)" >&2; exit 2; fi

check-corner:
	@if ! grep -q '^name = "$(CORNER)"$$' $(LIMITS); then \
	  echo "error: there is no corner $(CORNER); the corners are: $$(sed -n 's/^name = "\(.*\)"$$/\1/p' $(LIMITS) | tr '\n' ' ')" >&2; exit 2; fi

channel: check-kit check-corner logic layout
	signoff sim $(CONFIG) channel --corner $(CORNER)

# the channel bench over the fixed mismatch seeds at tt; CI does not run it
MISMATCH_SAMPLES ?= 30
MISMATCH_JOBS ?= 3
MISMATCH_OUT ?= build/mismatch
peaking-mismatch: check-kit logic layout
	signoff sim benches/mismatch.toml channel --corner tt --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT)
	tclsh benches/mismatch.tcl $(MISMATCH_OUT)/spec/values.csv $(MISMATCH_SAMPLES) peaking_mismatch hg_gain_mismatch cal_code_mismatch cal_fault_mismatch

# each block's loop bench and the channel at the four crossings of transistors, supply and passives; CI does not run it
CROSSINGS := ss_cold_low ff_hot_1v6 ff_hot_high tt_hot_low
CROSSING_BENCHES := preamp_loop shaper_loop gain_loop blh_loop channel
crossings: check-kit logic layout
	@mkdir -p build/crossings
	@set -o pipefail; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j 3 --out build/crossings/$$corner \
	    | tee build/crossings/$$corner.log || exit 1; \
	done

test-logic: build/logic/cal_ctrl_tb.vvp
	vvp -n $< | tee build/logic/cal_ctrl_tb.log
	grep -q '^failures = 0$$' build/logic/cal_ctrl_tb.log

test-measures: check-kit
	tclsh tests/measures.tcl
	tclsh tests/noise_code.tcl

test-setup:
	tclsh tests/setup.tcl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: check-kit logic layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: test-setup test-logic test-measures signoff

clean:
	rm -rf build spec

# preamplifier layout from the kit's device generators
.PHONY: layout
layout: check-kit build/layout/preamp.gds

build/layout/preamp.gds: layout/preamp.tcl
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $$PDK_ROOT/$(PDK)/libs.tech/magic/$(PDK).magicrc $< < /dev/null > build/layout/magic.log 2>&1
	@test -f $@ || { tail -n 20 build/layout/magic.log >&2; echo "error: $@ was not written" >&2; exit 1; }

# layout picture for the documentation, committed with its generator
PYTHON_EXE ?= python3
.PHONY: plots
plots: doc/preamp_layout.png

doc/preamp_layout.png: build/layout/preamp.gds layout/preamp_png.py
	$(PYTHON_EXE) layout/preamp_png.py $< $@
