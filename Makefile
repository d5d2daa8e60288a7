# cascode-warden build and sign-off

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
ROOT := $(CURDIR)
CELLS := cw_bias cw_divider cw_comparator cw_control cw_holdoff cw_quench cw_recharge cw_recharge_gate cw_inject
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/cascode_warden.toml
XSCHEM_HOME := $(ROOT)/build/xschem/home

.PHONY: all build netlist main test pytest signoff sim clean

all: main

include mk/cosim.mk
include mk/rearm.mk

# everything the benches read
build: netlist cosim

# netlist each leaf with the kit's rc
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(ROOT)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# main job: the whole front end counting eight injections at tt
main: build
	signoff sim $(CONFIG) top --corner tt

# CI: unit tests, then every configuration whole
test: build pytest signoff

pytest:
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
