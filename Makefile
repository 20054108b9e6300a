PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
JOBS ?= $(shell nproc)

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells'

.DELETE_ON_ERROR:

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORNER ?= tt

.PHONY: all setup netlists layout picture sim test record startup-loop dac-mismatch-corners offset-corners crossings clean

all: netlists layout

netlists: $(NETLISTS)

# xschem can exit 0 with no subcircuit written, so the header is checked
build/netlist/%.spice: cells/%.sch | build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $*"; rm -f $@; exit 1; }

build/netlist/retime.spice: cells/retime_bit.sch cells/retime_bit.sym

build/netlist build/layout $(HOME)/.xschem:
	mkdir -p $@

layout: build/layout/dac_array.gds

# magic exits 0 after a script error, so the GDS itself is checked
build/layout/dac_array.gds: layout/dac_array.tcl layout/devices.tcl | build/layout
	rm -f $@
	DAC_ARRAY_GDS=$@ $(MAGIC) layout/dac_array.tcl </dev/null >build/layout/dac_array.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS for dac_array (build/layout/dac_array.log)"; exit 1; }

setup: build/setup.done

# ngspice, xschem, magic and signoff come with the machine, not from a registry
build/setup.done: requirements.txt
	@for tool in ngspice xschem magic signoff; do \
	    command -v $$tool >/dev/null || { echo "$$tool is needed and not on PATH"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "no ihp-sg13g2 kit under $(PDK_ROOT)"; exit 1; }
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

sim: setup netlists layout
	signoff sim signoff/sokmod.toml loop_1mhz --corner tt

# 2048 clocks of the whole modulator, about two hours on one core
record: setup netlists layout
	signoff sim signoff/sokmod.toml record_1mhz --corner $(CORNER)

# the whole modulator from zero with the clock running, 8 us
startup-loop: setup netlists layout
	signoff sim signoff/sokmod.toml startup_loop --corner $(CORNER)

# the committed picture of the layout
picture: build/layout/dac_array.gds
	klayout -zz -rd gds=$< -rd png=doc/dac_array.png \
	    -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r layout/picture.py

# unit mismatch of the extracted array at the extremes; CI runs it at tt only
dac-mismatch-corners: setup netlists layout
	signoff sim -j 2 signoff/sokmod.toml dac_mismatch --corner slow_cold,fast_hot --samples 20 \
	    --out build/signoff/dac_mismatch_corners

test: setup netlists layout
	$(PYTHON) -m pytest -q tests
	status=0; for config in signoff/dac_array.toml signoff/sokmod.toml; do \
	    signoff run -j $(JOBS) $$config || status=1; done; \
	echo "pending (signoff/pending):"; sed 's/^/  /' signoff/pending; exit $$status

# comparator offset draws at the two extremes; CI runs them at the typical corner only
offset-corners: setup netlists
	for corner in slow_cold fast_hot; do \
	    signoff sim -j 2 signoff/sokmod.toml comp_offset --corner $$corner --samples 20 \
	        --out build/offset_$$corner || exit 1; \
	done

# each block's shortest bench at the corners beyond the lock's three, once, outside CI
CROSSINGS := slow_hot_low,fast_hot_low,slow_passives_high,fast_passives_low
crossings: setup netlists layout
	signoff sim -j 4 crossings/crossings.toml opamp opamp_headroom summer quantizer trim dac retime \
	    stab_dac_bias --corner $(CROSSINGS) --out build/signoff/crossings

clean:
	rm -rf build spec
