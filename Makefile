PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
JOBS ?= $(shell nproc)

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists sim test clean

all: netlists

netlists: $(NETLISTS)

# xschem can exit 0 with no subcircuit written, so the header is checked
build/netlist/%.spice: cells/%.sch | build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

build/netlist $(HOME)/.xschem:
	mkdir -p $@

sim: netlists
	signoff sim signoff/sokmod.toml loop_1mhz --corner tt

test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run -j $(JOBS) signoff/sokmod.toml; status=$$?; \
	echo "pending (signoff/pending):"; sed 's/^/  /' signoff/pending; exit $$status

clean:
	rm -rf build spec
