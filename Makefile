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
REFERENCE := parallel_reference
REFERENCE_SIZES ?= design/reference_sizes.toml
REFERENCE_SCHEMATIC := xschem/$(REFERENCE).sch
REFERENCE_NETLIST := build/netlist/$(REFERENCE).spice
REFERENCE_SYMBOL := xschem/$(REFERENCE).sym
REFERENCE_BENCHES := transfer region offset bandwidth
REFERENCE_BENCH_SHEETS := $(REFERENCE_BENCHES:%=xschem/reference_%.sch)
REFERENCE_BENCH_NETLISTS := $(REFERENCE_BENCHES:%=build/benches/reference_%.spice)
DIFFERENTIAL := differential_multiplier
DIFFERENTIAL_SIZES := design/differential_sizes.toml
DIFFERENTIAL_SCHEMATIC := xschem/$(DIFFERENTIAL).sch
DIFFERENTIAL_NETLIST := build/netlist/$(DIFFERENTIAL).spice
DIFFERENTIAL_SYMBOL := xschem/$(DIFFERENTIAL).sym
DIFFERENTIAL_BENCH_SHEETS := $(BENCHES:%=xschem/differential_%.sch)
DIFFERENTIAL_BENCH_NETLISTS := $(BENCHES:%=build/benches/differential_%.spice)
DEVICE_PARAMS := build/gds/devices/devices_params.tcl
DEVICES_STAMP := build/gds/devices/.done
GDS := build/gds/$(CELL).gds
LAYOUT_CHECK := build/layout_check/report.txt
DIFFERENTIAL_DEVICE_PARAMS := build/gds/differential_devices/devices_params.tcl
DIFFERENTIAL_DEVICES_STAMP := build/gds/differential_devices/.done
DIFFERENTIAL_GDS := build/gds/$(DIFFERENTIAL).gds
DIFFERENTIAL_LAYOUT_CHECK := build/layout_check/$(DIFFERENTIAL)/report.txt
PICTURE := doc/$(CELL)_layout.png
DIFFERENTIAL_PICTURE := doc/$(DIFFERENTIAL)_layout.png
TABLES := $(foreach process,tt ss ff sf fs,$(foreach temp,-40 27 125,build/tables/nfet_g5v0d10v5_$(process)_$(temp).npz))
SIZING := build/sizing
CHARACTERISATION := $(SIZING)/characterisation.npz
BUILT_SIZES := $(SIZING)/sizes.toml
BUILT_REFERENCE_SIZES := $(SIZING)/reference_sizes.toml
BUILT_DIFFERENTIAL_SIZES := $(SIZING)/differential_sizes.toml

include xschem/flags.mk
XSCHEM_RCFILE := $(KIT)/libs.tech/xschem/xschemrc

.PHONY: all venv equations tables sizes reference-sizes differential-sizes verify-sizes differential-verify-sizes \
	schematics benches devices gds layout-check differential-gds differential-layout-check \
	tap-probe picture differential-picture signoff differential-signoff signoffs reference coupling differential-coupling \
	datasheet differential-datasheet test unit clean
.DELETE_ON_ERROR:

# The comparison, the coupling checks and the datasheets read what the sign-offs left, so they run after them even
# under -j. Each runs after a failed one before it, and the first failure's exit status wins.
all: equations tables sizes layout-check differential-layout-check signoffs
	$(MAKE) --no-print-directory reference; compared=$$?; \
	$(MAKE) --no-print-directory coupling; coupled=$$?; \
	$(MAKE) --no-print-directory differential-coupling; differential=$$?; \
	$(MAKE) --no-print-directory datasheet; written=$$?; \
	for status in $$compared $$coupled $$differential; do [ $$status -ne 0 ] && exit $$status; done; exit $$written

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

# parallel reference of Fig. 1(a): schematic and netlist from its own sizes
.PHONY: reference-schematics reference-benches
reference-schematics: $(REFERENCE_NETLIST)

$(REFERENCE_SCHEMATIC): $(REFERENCE_SIZES) templates/$(REFERENCE).sch.j2 templates/$(CELL).sch.j2 dramul/*.py | venv
	$(DRAMUL) --sizes $(REFERENCE_SIZES) schematic --cell $(REFERENCE) --out $@

$(REFERENCE_NETLIST): $(REFERENCE_SCHEMATIC) xschem/flags.mk
	mkdir -p $(dir $@) $(HOME)/.xschem
	rm -f $@
	xschem $(XSCHEM_FLAGS) --rcfile $(XSCHEM_RCFILE) --tcl 'set top_is_subckt 1; $(XSCHEM_TCL)' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $(REFERENCE_SCHEMATIC) > build/netlist/$(REFERENCE).log 2>&1 \
		|| { cat build/netlist/$(REFERENCE).log; exit 1; }
	grep -q '^.subckt $(REFERENCE) ' $@ || { echo "xschem wrote no $(REFERENCE) subcircuit"; exit 1; }

# reference testbenches
reference-benches: $(REFERENCE_BENCH_NETLISTS)

$(REFERENCE_SYMBOL) $(REFERENCE_BENCH_SHEETS) &: templates/bench.sch.j2 templates/$(CELL).sym.j2 \
		templates/$(REFERENCE).sym.j2 $(REFERENCE_BENCHES:%=templates/%.sch.j2) dramul/*.py | venv
	$(DRAMUL) benches --cell $(REFERENCE) --out xschem

$(REFERENCE_BENCH_NETLISTS): build/benches/%.spice: xschem/%.sch $(REFERENCE_SYMBOL) $(REFERENCE_SCHEMATIC) xschem/flags.mk
	mkdir -p $(dir $@) $(HOME)/.xschem
	rm -f $@
	xschem $(XSCHEM_FLAGS) --rcfile $(XSCHEM_RCFILE) --tcl 'set top_is_subckt 0; $(XSCHEM_TCL); append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $< > build/benches/$*.log 2>&1 \
		|| { cat build/benches/$*.log; exit 1; }
	grep -q '^xdut .* $(REFERENCE)$$' $@ || { echo "xschem placed no xdut of $(REFERENCE) in $@"; exit 1; }
	! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

# differential block: forward and reversed stacks, schematic and netlist from its own sizes
.PHONY: differential-schematics differential-benches
differential-schematics: $(DIFFERENTIAL_NETLIST)

$(DIFFERENTIAL_SCHEMATIC): $(DIFFERENTIAL_SIZES) templates/$(DIFFERENTIAL).sch.j2 templates/$(CELL).sch.j2 dramul/*.py \
		| venv
	$(DRAMUL) --sizes $(DIFFERENTIAL_SIZES) schematic --cell $(DIFFERENTIAL) --out $@

$(DIFFERENTIAL_NETLIST): $(DIFFERENTIAL_SCHEMATIC) xschem/flags.mk
	mkdir -p $(dir $@) $(HOME)/.xschem
	rm -f $@
	xschem $(XSCHEM_FLAGS) --rcfile $(XSCHEM_RCFILE) --tcl 'set top_is_subckt 1; $(XSCHEM_TCL)' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $(DIFFERENTIAL_SCHEMATIC) > build/netlist/$(DIFFERENTIAL).log 2>&1 \
		|| { cat build/netlist/$(DIFFERENTIAL).log; exit 1; }
	grep -q '^.subckt $(DIFFERENTIAL) ' $@ || { echo "xschem wrote no $(DIFFERENTIAL) subcircuit"; exit 1; }

# differential block's testbenches
differential-benches: $(DIFFERENTIAL_BENCH_NETLISTS)

$(DIFFERENTIAL_SYMBOL) $(DIFFERENTIAL_BENCH_SHEETS) &: templates/bench.sch.j2 templates/$(CELL).sym.j2 \
		templates/$(DIFFERENTIAL).sym.j2 $(BENCHES:%=templates/%.sch.j2) dramul/*.py | venv
	$(DRAMUL) benches --cell $(DIFFERENTIAL) --out xschem

$(DIFFERENTIAL_BENCH_NETLISTS): build/benches/%.spice: xschem/%.sch $(DIFFERENTIAL_SYMBOL) $(DIFFERENTIAL_SCHEMATIC) \
		xschem/flags.mk
	mkdir -p $(dir $@) $(HOME)/.xschem
	rm -f $@
	xschem $(XSCHEM_FLAGS) --rcfile $(XSCHEM_RCFILE) --tcl 'set top_is_subckt 0; $(XSCHEM_TCL); append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $< > build/benches/$*.log 2>&1 \
		|| { cat build/benches/$*.log; exit 1; }
	grep -A1 '^xdut ' $@ | grep -q ' $(DIFFERENTIAL)$$' || { echo "xschem placed no xdut of $(DIFFERENTIAL) in $@"; exit 1; }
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

# differential block: its own device views, so that the stacked cell's build is left alone
$(DIFFERENTIAL_DEVICE_PARAMS): $(DIFFERENTIAL_SIZES) dramul/*.py
	PYTHONPATH=$(CURDIR) $(PYTHON_EXE) -m dramul.cli --sizes $(DIFFERENTIAL_SIZES) device-params \
		--cell $(DIFFERENTIAL) --out $@

$(DIFFERENTIAL_DEVICES_STAMP): $(DIFFERENTIAL_DEVICE_PARAMS) layout/devices.tcl
	cd $(dir $@) && DRAMUL_DEVICES=$(notdir $(DIFFERENTIAL_DEVICE_PARAMS)) magic -dnull -noconsole \
		-rcfile $(KIT)/libs.tech/magic/sky130A.magicrc $(abspath layout/devices.tcl) > magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	touch $@

differential-gds: $(DIFFERENTIAL_GDS)

$(DIFFERENTIAL_GDS): $(DIFFERENTIAL_DEVICES_STAMP) layout/assemble.py $(DIFFERENTIAL_SIZES) dramul/*.py
	PYTHONPATH=$(CURDIR) $(PYTHON_EXE) layout/assemble.py --cell $(DIFFERENTIAL) --sizes $(DIFFERENTIAL_SIZES) \
		--devices $(dir $(DIFFERENTIAL_DEVICES_STAMP)) --out $@

differential-layout-check: $(DIFFERENTIAL_GDS)
	PYTHONPATH=$(CURDIR) $(PYTHON_EXE) -m dramul.layout_check --cell $(DIFFERENTIAL) --gds $(DIFFERENTIAL_GDS) \
		--sizes $(DIFFERENTIAL_SIZES) --out $(DIFFERENTIAL_LAYOUT_CHECK)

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

# the block is eight times as wide as it is high, so its picture is lower
differential-picture: $(DIFFERENTIAL_GDS)
	klayout -zz -r doc/layout_picture.py -rd gds=$(DIFFERENTIAL_GDS) -rd png=$(DIFFERENTIAL_PICTURE) -rd height=420

# device tables, WORKERS ngspice runs at a time (default DRAMUL_WORKERS or half the cores)
tables: $(TABLES)

$(TABLES) &: dramul/tables.py dramul/spice.py | venv
	$(PYTHON) -m dramul.tables --out build/tables $(if $(WORKERS),--workers $(WORKERS))

# sizer: the kit's threshold steps, mismatch and divider once, then the table solve and the search
sizes: $(BUILT_SIZES)

$(CHARACTERISATION): dramul/characterise.py dramul/spice.py dramul/tables.py | venv
	$(PYTHON) -m dramul.characterise --out $(SIZING) $(if $(WORKERS),--workers $(WORKERS))

$(BUILT_SIZES): $(TABLES) $(CHARACTERISATION) dramul/sizing.py dramul/search.py dramul/cell.py dramul/placement.py \
		dramul/sizes.py dramul/devices.py signoff/$(CELL).limits.toml design/guard_bands.toml | venv
	$(PYTHON) -m dramul.search --out $(SIZING) $(if $(WORKERS),--workers $(WORKERS))

# the parallel reference of Fig. 1(a), sized by the same search for comparison; design/reference_sizes.toml
# must equal its output
reference-sizes: $(BUILT_REFERENCE_SIZES)

$(BUILT_REFERENCE_SIZES): $(TABLES) $(CHARACTERISATION) dramul/sizing.py dramul/search.py dramul/cell.py dramul/placement.py \
		dramul/sizes.py dramul/devices.py signoff/$(CELL).limits.toml design/guard_bands.toml | venv
	$(PYTHON) -m dramul.search --cell parallel_reference --out $(SIZING) $(if $(WORKERS),--workers $(WORKERS))

# the differential block, sized from its own limits and guard bands; design/differential_sizes.toml must equal it
differential-sizes: $(BUILT_DIFFERENTIAL_SIZES)

$(BUILT_DIFFERENTIAL_SIZES): $(TABLES) $(CHARACTERISATION) dramul/sizing.py dramul/search.py dramul/cell.py \
		dramul/placement.py dramul/sizes.py dramul/devices.py signoff/$(DIFFERENTIAL).limits.toml \
		design/differential_guard_bands.toml | venv
	$(PYTHON) -m dramul.search --cell $(DIFFERENTIAL) --out $(SIZING) $(if $(WORKERS),--workers $(WORKERS))

# sizing check, outside CI: the benches on the sized schematic through signoff sim, at most three rounds
verify-sizes: $(TABLES) | venv
	$(PYTHON) -m dramul.verify --workers $(or $(WORKERS),2)

# the differential block's check, growing only design/differential_guard_bands.toml
differential-verify-sizes: $(TABLES) | venv
	$(PYTHON) -m dramul.verify --cell $(DIFFERENTIAL) --workers $(or $(WORKERS),2)

# sign-off
signoff: $(BUILT_SIZES) $(BUILT_REFERENCE_SIZES) $(NETLIST) $(BENCH_NETLISTS) $(GDS)
	signoff run signoff/$(CELL).toml

# the differential block's sign-off on its extracted layout
differential-signoff: $(BUILT_DIFFERENTIAL_SIZES) $(DIFFERENTIAL_NETLIST) $(DIFFERENTIAL_BENCH_NETLISTS) $(DIFFERENTIAL_GDS)
	signoff run signoff/$(DIFFERENTIAL).toml

# Both sign-offs run side by side. The stacked cell's fault entries run one at a time and leave a core idle for
# about 20 minutes on two cores, and the block's spec runs fill it. Each run's output is printed when it ends.
signoffs:
	$(MAKE) --no-print-directory -j2 -k --output-sync=target signoff differential-signoff

# parallel reference of Fig. 1(a) against the stacked cell, on values.csv of the sign-off above
REFERENCE_CONFIG := signoff/parallel_reference.toml
REFERENCE_TRANSFER := transfer
REFERENCE_REGION := region
REFERENCE_OFFSET := offset
REFERENCE_BANDWIDTH := bandwidth
REFERENCE_SAMPLES := 40
REFERENCE_RUNS := build/reference
SIGNOFF_VALUES := build/signoff/$(CELL)/spec/values.csv
SIGNOFF_JOBS = $(or $(WORKERS),$(DRAMUL_WORKERS),$(shell n=$$(nproc); echo $$(( n > 1 ? n / 2 : 1 ))))
COMPARISON = $(PYTHON) -m dramul.comparison --extracted $(SIGNOFF_VALUES) \
	--stacked-schematic $(REFERENCE_RUNS)/stacked_schematic/spec/values.csv \
	--reference $(REFERENCE_RUNS)/reference_schematic/spec/values.csv \
	--reference-offset $(REFERENCE_RUNS)/reference_offset/spec/values.csv

# Every signoff sim gets its own --out under build/reference, because the default is sign-off's own folder and
# signoff sim empties it first. signoff sim exits 1 on the reference's configuration whatever the figures, because
# the locked rows name the stacked cell and are not measured there, and a reference row that misses gates nothing,
# so that exit status is not used. The comparison fails instead on any figure missing at any point.
reference: $(REFERENCE_CONFIG) $(REFERENCE_SIZES) $(REFERENCE_NETLIST) $(REFERENCE_BENCH_NETLISTS) \
		$(NETLIST) $(BENCH_NETLISTS) | venv
	mkdir -p $(REFERENCE_RUNS)
	$(COMPARISON) --worst-offset-corner > $(REFERENCE_RUNS)/worst_offset_corner.txt
	signoff sim -j $(SIGNOFF_JOBS) --out $(REFERENCE_RUNS)/reference_schematic $(REFERENCE_CONFIG) \
		$(REFERENCE_TRANSFER) $(REFERENCE_REGION) $(REFERENCE_BANDWIDTH) --schematic || true
	signoff sim -j $(SIGNOFF_JOBS) --out $(REFERENCE_RUNS)/reference_offset $(REFERENCE_CONFIG) $(REFERENCE_OFFSET) \
		--schematic --samples $(REFERENCE_SAMPLES) --corner $$(cat $(REFERENCE_RUNS)/worst_offset_corner.txt) || true
	signoff sim -j $(SIGNOFF_JOBS) --out $(REFERENCE_RUNS)/stacked_schematic signoff/$(CELL).toml transfer --schematic
	$(COMPARISON) --out $(REFERENCE_RUNS)/comparison.md

# coupling balance of the extracted cell, on the netlist that signoff run leaves
COUPLING_NETLIST := build/signoff/$(CELL)/netlists/$(CELL).spice
COUPLING_REPORT := build/coupling/report.txt

coupling: | venv
	$(PYTHON) -m dramul.coupling --netlist $(COUPLING_NETLIST) --out $(COUPLING_REPORT)

differential-coupling: | venv
	$(PYTHON) -m dramul.coupling --cell $(DIFFERENTIAL)

# Datasheets, each from its cell's own sign-off run and checked against this tree's commit: doc/datasheet.md and
# doc/datasheet/ for the stacked cell, doc/differential_datasheet.md and doc/differential_datasheet/ for the block.
# The block's is written even after the stacked cell's failed, and the first failure's exit status wins.
DATASHEET_RUN ?= build/signoff/$(CELL)
DIFFERENTIAL_DATASHEET_RUN ?= build/signoff/$(DIFFERENTIAL)
DATASHEET_TREE ?= .
DATASHEET = $(PYTHON) -m dramul.datasheet --tree $(DATASHEET_TREE) --out doc
DIFFERENTIAL_DATASHEET = $(DATASHEET) --cell $(DIFFERENTIAL) --run $(DIFFERENTIAL_DATASHEET_RUN)

datasheet: | venv
	$(DATASHEET) --cell $(CELL) --run $(DATASHEET_RUN); written=$$?; \
	$(DIFFERENTIAL_DATASHEET); differential=$$?; \
	[ $$written -ne 0 ] && exit $$written; exit $$differential

differential-datasheet: | venv
	$(DIFFERENTIAL_DATASHEET)

# the unit tests run first, so that they see the committed schematic before make renders it again
unit: venv
	$(PYTHON) -m pytest -q

# the comparison and the coupling checks run even after a failed sign-off, and the first failure's exit status wins
test: unit $(EQUATIONS) $(TABLES) $(BUILT_SIZES) $(BUILT_REFERENCE_SIZES) $(BUILT_DIFFERENTIAL_SIZES) $(NETLIST) \
		$(BENCH_NETLISTS) $(GDS) $(DIFFERENTIAL_NETLIST) $(DIFFERENTIAL_BENCH_NETLISTS) $(DIFFERENTIAL_GDS) \
		layout-check differential-layout-check
	$(MAKE) --no-print-directory signoffs; signed=$$?; \
	$(MAKE) --no-print-directory reference; compared=$$?; \
	$(MAKE) --no-print-directory coupling; coupled=$$?; \
	$(MAKE) --no-print-directory differential-coupling; differential=$$?; \
	for status in $$signed $$compared $$coupled; do [ $$status -ne 0 ] && exit $$status; done; exit $$differential

clean:
	rm -rf build
