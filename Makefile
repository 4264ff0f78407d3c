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

EQUATIONS := build/equations/report.txt

SCHEMATIC := xschem/$(CELL).sch
NETLIST := build/netlist/$(CELL).spice
SYMBOL := xschem/$(CELL).sym
BENCHES := transfer region offset bandwidth tempco
BENCH_SHEETS := $(BENCHES:%=xschem/%.sch)
BENCH_NETLISTS := $(BENCHES:%=build/benches/%.spice)
DEVICE_PARAMS := build/gds/devices/devices_params.tcl
DEVICES_STAMP := build/gds/devices/.done
GDS := build/gds/$(CELL).gds
LAYOUT_CHECK := build/layout_check/report.txt
PICTURE := doc/$(CELL)_layout.png
TABLES := $(foreach process,tt ss ff sf fs,$(foreach temp,-40 27 125,build/tables/nfet_g5v0d10v5_$(process)_$(temp).npz))
SIZING := build/sizing
CHARACTERISATION := $(SIZING)/characterisation.npz
BUILT_SIZES := $(SIZING)/sizes.toml
REFERENCE_SIZES := $(SIZING)/reference_sizes.toml

include xschem/flags.mk
XSCHEM_RCFILE := $(KIT)/libs.tech/xschem/xschemrc

.PHONY: all venv equations tables sizes reference-sizes verify-sizes schematics benches devices gds layout-check \
	tap-probe picture signoff test unit clean
.DELETE_ON_ERROR:

all: equations tables sizes layout-check signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# equations
equations: $(EQUATIONS)

$(EQUATIONS): dramul/equations.py dramul/cell.py dramul/output.py | venv
	$(PYTHON) -m dramul.equations --out $@

# schematic and netlist
schematics: $(NETLIST)

$(SCHEMATIC): $(SIZES) templates/$(CELL).sch.j2 dramul/*.py | venv
	$(DRAMUL) --sizes $(SIZES) schematic --out $@

$(NETLIST): $(SCHEMATIC) xschem/flags.mk
	mkdir -p $(dir $@) $(HOME)/.xschem
	rm -f $@
	xschem $(XSCHEM_FLAGS) --rcfile $(XSCHEM_RCFILE) --tcl 'set top_is_subckt 1; $(XSCHEM_TCL)' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $(SCHEMATIC) > build/netlist/xschem.log 2>&1 \
		|| { cat build/netlist/xschem.log; exit 1; }
	grep -q '^.subckt $(CELL) ' $@ || { echo "xschem wrote no $(CELL) subcircuit"; exit 1; }

# testbenches: sheets rendered from templates/, netlisted into plain ngspice decks
benches: $(BENCH_NETLISTS)

$(SYMBOL) $(BENCH_SHEETS) &: templates/bench.sch.j2 templates/$(CELL).sym.j2 $(BENCHES:%=templates/%.sch.j2) \
		dramul/*.py | venv
	$(DRAMUL) benches --out xschem

build/benches/%.spice: xschem/%.sch $(SYMBOL) $(SCHEMATIC) xschem/flags.mk
	mkdir -p $(dir $@) $(HOME)/.xschem
	rm -f $@
	xschem $(XSCHEM_FLAGS) --rcfile $(XSCHEM_RCFILE) --tcl 'set top_is_subckt 0; $(XSCHEM_TCL); append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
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

# layout check, on the kit's Python like the layout steps
layout-check: $(GDS)
	PYTHONPATH=$(CURDIR) $(PYTHON_EXE) -m dramul.layout_check --gds $(GDS) --sizes $(SIZES) --out $(LAYOUT_CHECK)

# A copy of the project with the n-well 0.1 um from every p+ tie ring, built under build/tap_probe.
# Sign-off's DRC passes it although diff/tap.11 asks for 0.13 um, so the layout check measures that spacing.
TAP_PROBE := build/tap_probe
tap-probe:
	rm -rf $(TAP_PROBE)
	mkdir -p $(TAP_PROBE)
	git ls-files | tar -cf - -T - | tar -xf - -C $(TAP_PROBE)
	patch -d $(TAP_PROBE) -p1 < tests/cases/tap_to_nwell_probe.patch
	$(MAKE) -C $(TAP_PROBE) gds

picture: $(GDS)
	klayout -zz -r doc/layout_picture.py -rd gds=$(GDS) -rd png=$(PICTURE)

# device tables, WORKERS ngspice runs at a time (default DRAMUL_WORKERS or half the cores)
tables: $(TABLES)

$(TABLES) &: dramul/tables.py dramul/spice.py | venv
	$(PYTHON) -m dramul.tables --out build/tables $(if $(WORKERS),--workers $(WORKERS))

# sizer: the kit's threshold steps, mismatch and divider once, then the table solve and the search
sizes: $(BUILT_SIZES)

$(CHARACTERISATION): dramul/characterise.py dramul/spice.py dramul/tables.py | venv
	$(PYTHON) -m dramul.characterise --out $(SIZING) $(if $(WORKERS),--workers $(WORKERS))

$(BUILT_SIZES): $(TABLES) $(CHARACTERISATION) dramul/sizing.py dramul/search.py dramul/placement.py \
		dramul/sizes.py dramul/devices.py signoff/$(CELL).limits.toml design/guard_bands.toml | venv
	$(PYTHON) -m dramul.search --out $(SIZING) $(if $(WORKERS),--workers $(WORKERS))

# the parallel reference of Fig. 1(a), sized by the same search for comparison; design/reference_sizes.toml
# must equal its output
reference-sizes: $(REFERENCE_SIZES)

$(REFERENCE_SIZES): $(TABLES) $(CHARACTERISATION) dramul/sizing.py dramul/search.py dramul/cell.py dramul/placement.py \
		dramul/sizes.py dramul/devices.py signoff/$(CELL).limits.toml design/guard_bands.toml | venv
	$(PYTHON) -m dramul.search --cell parallel_reference --out $(SIZING) $(if $(WORKERS),--workers $(WORKERS))

# sizing check, outside CI: the benches on the sized schematic through signoff sim, at most three rounds
verify-sizes: $(TABLES) | venv
	$(PYTHON) -m dramul.verify --workers $(or $(WORKERS),2)

# sign-off
signoff: $(BUILT_SIZES) $(REFERENCE_SIZES) $(NETLIST) $(BENCH_NETLISTS) $(GDS)
	signoff run signoff/$(CELL).toml

# the unit tests run first, so that they see the committed schematic before make renders it again
unit: venv
	$(PYTHON) -m pytest -q

test: unit $(EQUATIONS) $(TABLES) $(BUILT_SIZES) $(REFERENCE_SIZES) $(NETLIST) $(BENCH_NETLISTS) $(GDS) layout-check
	signoff run signoff/$(CELL).toml

clean:
	rm -rf build
