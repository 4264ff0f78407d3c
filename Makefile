# Dramul build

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
DEVICE_PARAMS := build/gds/devices/devices_params.tcl
DEVICES_STAMP := build/gds/devices/.done
GDS := build/gds/$(CELL).gds
PICTURE := docs/$(CELL)_layout.png

include xschem/flags.mk
XSCHEM_RCFILE := $(KIT)/libs.tech/xschem/xschemrc

.PHONY: all venv schematics devices gds picture signoff test unit clean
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

$(NETLIST): $(SCHEMATIC) xschem/flags.mk
	mkdir -p $(dir $@) $(HOME)/.xschem
	rm -f $@
	xschem $(XSCHEM_FLAGS) --rcfile $(XSCHEM_RCFILE) -o $(abspath $(dir $@)) -N $(notdir $@) $(SCHEMATIC) > build/netlist/xschem.log 2>&1 \
		|| { cat build/netlist/xschem.log; exit 1; }
	grep -q '^.subckt $(CELL) ' $@ || { echo "xschem wrote no $(CELL) subcircuit"; exit 1; }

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
signoff: $(NETLIST) $(GDS)
	signoff run signoff/$(CELL).toml

# the unit tests run first, so that they see the committed schematic before make renders it again
unit: venv
	$(PYTHON) -m pytest -q

test: unit $(NETLIST) $(GDS)
	signoff run signoff/$(CELL).toml

clean:
	rm -rf build
