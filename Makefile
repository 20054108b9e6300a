PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
JOBS ?= $(shell nproc)

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells'

.DELETE_ON_ERROR:

CORNER ?= tt

.PHONY: all setup netlists sim test record startup-loop clean

all: netlists

netlists: $(NETLISTS)

# xschem can exit 0 with no subcircuit written, so the header is checked
build/netlist/%.spice: cells/%.sch | build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $*"; rm -f $@; exit 1; }

build/netlist/retime.spice: cells/retime_bit.sch cells/retime_bit.sym

build/netlist $(HOME)/.xschem:
	mkdir -p $@

setup: build/setup.done

# ngspice, xschem and signoff come with the machine, not from a registry
build/setup.done: requirements.txt
	@for tool in ngspice xschem signoff; do \
	    command -v $$tool >/dev/null || { echo "$$tool is needed and not on PATH"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "no ihp-sg13g2 kit under $(PDK_ROOT)"; exit 1; }
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

sim: setup netlists
	signoff sim signoff/sokmod.toml loop_1mhz --corner tt

# 2048 clocks of the whole modulator, about two hours on one core
record: setup netlists
	signoff sim signoff/sokmod.toml record_1mhz --corner $(CORNER)

# the whole modulator from zero with the clock running, 8 us
startup-loop: setup netlists
	signoff sim signoff/sokmod.toml startup_loop --corner $(CORNER)

test: setup netlists
	$(PYTHON) -m pytest -q tests
	signoff run -j $(JOBS) signoff/sokmod.toml; status=$$?; \
	echo "pending (signoff/pending):"; sed 's/^/  /' signoff/pending; exit $$status

clean:
	rm -rf build spec
