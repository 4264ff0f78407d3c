TOP := ../..
TABLES := $(TOP)/build/tables/nfet_g5v0d10v5_tt_27.npz
CHARACTERISATION := $(TOP)/build/sizing/characterisation.npz
NETLIST := $(TOP)/build/netlist/stacked_multiplier.spice
BENCH_DECKS := $(foreach bench,transfer region offset bandwidth tempco,$(TOP)/build/benches/$(bench).spice)
STUDY_INPUTS := model.py schemes.py region.py ratio.toml shift.toml shift_ratio.toml shift_common.toml ratiometric.toml ratiometric.rows.toml \
	$(TOP)/signoff/stacked_multiplier.toml $(TOP)/design/guard_bands.toml $(TABLES) $(CHARACTERISATION) \
	$(NETLIST) $(BENCH_DECKS)

include ../study.mk

$(TABLES) $(CHARACTERISATION):
	$(MAKE) -C $(TOP) tables sizes

$(NETLIST) $(BENCH_DECKS):
	$(MAKE) -C $(TOP) schematics benches
