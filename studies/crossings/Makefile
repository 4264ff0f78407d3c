TOP := ../..
DRAMUL_WORKERS ?= 3
GDS := $(TOP)/build/gds/stacked_multiplier.gds
NETLISTS := $(TOP)/build/netlist/stacked_multiplier.spice $(TOP)/build/netlist/parallel_reference.spice
BENCH_DECKS := $(TOP)/build/benches/transfer.spice $(TOP)/build/benches/reference_transfer.spice
STUDY_INPUTS := corners.toml crossings.toml crossings_reference.toml $(TOP)/signoff/stacked_multiplier.toml \
	$(TOP)/signoff/parallel_reference.toml $(TOP)/signoff/parallel_reference.rows.toml \
	$(TOP)/design/reference_sizes.toml $(GDS) $(NETLISTS) $(BENCH_DECKS)

include ../study.mk

$(GDS) $(NETLISTS) $(BENCH_DECKS):
	$(MAKE) -C $(TOP) schematics benches reference-schematics reference-benches gds
