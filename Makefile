# cascode-warden build and sign-off

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
ROOT := $(CURDIR)
CELLS := cw_bias cw_divider cw_comparator cw_control cw_holdoff cw_quench cw_recharge cw_recharge_gate cw_inject
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := cw_quench cw_divider cw_recharge cw_comparator
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
export PYTHON_EXE ?= /opt/eda/bin/python3
# resistor kind of each drawn block, for the marker layers that Magic leaves out
RESISTORS_cw_divider := rhigh
RESISTORS_cw_comparator := rppd
CONFIG := signoff/cascode_warden.toml
XSCHEM_HOME := $(ROOT)/build/xschem/home

# Python steps run from a virtual environment under build/, because Debian's
# own python3 refuses a pip install outside one. The bench scripts that
# signoff starts call python3 by name, so the environment goes first on PATH.
VENV := $(ROOT)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all setup build netlist layout main test pytest signoff sim crossings clean

all: main

include mk/cosim.mk
include mk/rearm.mk
include mk/model.mk
include mk/flux.mk

# Python packages at their pinned versions, in build/venv
setup: build/venv/setup.stamp

build/venv/setup.stamp: requirements.txt
	@echo "== python packages into build/venv"
	@test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# everything the benches read
build: setup netlist cosim layout

# netlist each leaf with the kit's rc
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(ROOT)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# draw each block with its Magic script, in a fresh folder so that no saved cell is reused
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/common.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/$< $(ROOT)/$@ > magic.log 2>&1
	@test -s $@ || { echo "Magic wrote no GDS for $*, see build/layout/$*/magic.log"; exit 1; }
	@if [ -n "$(RESISTORS_$*)" ]; then $(PYTHON_EXE) layout/resistor_layers.py $@ $(RESISTORS_$*); fi

# main job: the whole front end counting eight injections at tt
main: build
	@echo "== top bench at tt: the whole front end and the sequencer counting eight injections"
	@echo "   one ngspice run of about 8 minutes on one core; its figures follow when it ends"
	signoff sim $(CONFIG) top --corner tt

# CI: unit tests, then every configuration whole
test: build pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# The sampler keeps the CPU time of every ngspice run for the README's bench table.
signoff: build
	@echo "== pending"; cat signoff/pending
	@$(PYTHON) doc/cpu_sampler.py build/cpu_samples.csv & sampler=$$!; \
	trap 'kill $$sampler 2>/dev/null; wait $$sampler' EXIT; \
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# one bench at one corner: make sim BENCH=quench CORNER=tt
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

clean:
	rm -rf build

# crossed corners outside CI; results go to doc/crossings.rst
crossings: build
	$(PYTHON) crossings/run_crossings.py
