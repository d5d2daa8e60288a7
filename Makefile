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
PYTHON_EXE ?= /opt/eda/bin/python3
# resistor kind of each drawn block, for the marker layers that Magic leaves out
RESISTORS_cw_divider := rhigh
RESISTORS_cw_comparator := rppd
CONFIG := signoff/cascode_warden.toml
XSCHEM_HOME := $(ROOT)/build/xschem/home

.PHONY: all setup build netlist layout main test pytest signoff sim crossings clean

all: main

include mk/cosim.mk
include mk/rearm.mk
include mk/model.mk
include mk/flux.mk

# Python packages at their pinned versions
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	python3 -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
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
	signoff sim $(CONFIG) top --corner tt

# CI: unit tests, then every configuration whole
test: build pytest signoff

pytest: setup
	python3 -m pytest -q tests

signoff: build
	@echo "== pending"; cat signoff/pending
	@status=0; for config in signoff/*.toml; do \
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
	python3 crossings/run_crossings.py
