PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
JOBS ?= $(shell nproc)

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells'

.DELETE_ON_ERROR:

.PHONY: all setup netlists sim test offset-corners clean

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

test: setup netlists
	$(PYTHON) -m pytest -q tests
	signoff run -j $(JOBS) signoff/sokmod.toml; status=$$?; \
	echo "pending (signoff/pending):"; sed 's/^/  /' signoff/pending; exit $$status

# comparator offset draws at the two extremes; CI runs them at the typical corner only
offset-corners: setup netlists
	for corner in slow_cold fast_hot; do \
	    signoff sim -j 2 signoff/sokmod.toml comp_offset --corner $$corner --samples 20 \
	        --out build/offset_$$corner || exit 1; \
	done

clean:
	rm -rf build spec
