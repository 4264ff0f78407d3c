# Dramul build. `make` runs the main job, `make test` the unit tests and one sign-off run.

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= /opt/eda/bin/python3
KIT := $(PDK_ROOT)/$(PDK)
VENV := .venv
PYTHON := $(VENV)/bin/python
DRAMUL := $(VENV)/bin/dramul
SIZES := design/sizes.toml
CELL := stacked_multiplier

SCHEMATIC := xschem/$(CELL).sch
NETLIST := build/netlist/$(CELL).spice
SYMBOL := xschem/$(CELL).sym
BENCHES := transfer region offset bandwidth tempco
BENCH_SHEETS := $(BENCHES:%=xschem/%.sch)
BENCH_NETLISTS := $(BENCHES:%=build/benches/%.spice)
DEVICE_PARAMS := build/gds/devices/devices_params.tcl
DEVICES_STAMP := build/gds/devices/.done
GDS := build/gds/$(CELL).gds
PICTURE := docs/$(CELL)_layout.png

# xschem honours only the last --tcl, so each rule passes one with these settings in it
XSCHEM_FLAGS := -n -s -q -x -r --rcfile $(KIT)/libs.tech/xschem/xschemrc
XSCHEM_TCL := set undo_type memory; set bespice_listen_port {}

.PHONY: all venv schematics benches devices gds picture signoff test unit clean
.DELETE_ON_ERROR:

all: signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# schematic and netlist
schematics: $(NETLIST)

$(SCHEMATIC): $(SIZES) templates/$(CELL).sch.j2 dramul/*.py | venv
	$(DRAMUL) --sizes $(SIZES) schematic --out $@

$(NETLIST): $(SCHEMATIC)
	mkdir -p $(dir $@) $(HOME)/.xschem
	rm -f $@
	xschem $(XSCHEM_FLAGS) --tcl 'set top_is_subckt 1; $(XSCHEM_TCL)' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $(SCHEMATIC) > build/netlist/xschem.log 2>&1 \
		|| { cat build/netlist/xschem.log; exit 1; }
	grep -q '^.subckt $(CELL) ' $@ || { echo "xschem wrote no $(CELL) subcircuit"; exit 1; }

# testbenches: sheets rendered from templates/, netlisted into plain ngspice decks
benches: $(BENCH_NETLISTS)

$(SYMBOL) $(BENCH_SHEETS) &: templates/bench.sch.j2 templates/$(CELL).sym.j2 $(BENCHES:%=templates/%.sch.j2) \
		dramul/*.py | venv
	$(DRAMUL) benches --out xschem

build/benches/%.spice: xschem/%.sch $(SYMBOL) $(SCHEMATIC)
	mkdir -p $(dir $@) $(HOME)/.xschem
	rm -f $@
	xschem $(XSCHEM_FLAGS) --tcl 'set top_is_subckt 0; $(XSCHEM_TCL); append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $< > build/benches/$*.log 2>&1 \
		|| { cat build/benches/$*.log; exit 1; }
	grep -q '^xdut ' $@ || { echo "xschem placed no xdut in $@"; exit 1; }
	! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

# device views
devices: $(DEVICES_STAMP)

# the layout steps run on the kit's Python, so that a fault's copy rebuilds without the venv
$(DEVICE_PARAMS): $(SIZES) dramul/*.py
	PYTHONPATH=$(CURDIR) $(PYTHON_EXE) -m dramul.cli --sizes $(SIZES) device-params --out $@

$(DEVICES_STAMP): $(DEVICE_PARAMS) layout/devices.tcl
	cd $(dir $@) && DRAMUL_DEVICES=$(notdir $(DEVICE_PARAMS)) magic -dnull -noconsole \
		-rcfile $(KIT)/libs.tech/magic/sky130A.magicrc $(abspath layout/devices.tcl) > magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	touch $@

# cell layout
gds: $(GDS)

$(GDS): $(DEVICES_STAMP) layout/assemble.py $(SIZES) dramul/*.py
	PYTHONPATH=$(CURDIR) $(PYTHON_EXE) layout/assemble.py --sizes $(SIZES) \
		--devices $(dir $(DEVICES_STAMP)) --out $@

picture: $(GDS)
	klayout -zz -r docs/layout_picture.py -rd gds=$(GDS) -rd png=$(PICTURE)

# sign-off
signoff: $(NETLIST) $(BENCH_NETLISTS) $(GDS)
	signoff run signoff/$(CELL).toml

# the unit tests run first, so that they see the committed schematic before make renders it again
unit: venv
	$(PYTHON) -m pytest -q

test: unit $(NETLIST) $(BENCH_NETLISTS) $(GDS)
	signoff run signoff/$(CELL).toml

clean:
	rm -rf build
