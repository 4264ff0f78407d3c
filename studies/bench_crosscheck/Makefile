TOP := ../..
PYTHON := $(TOP)/.venv/bin/python
SIM := $(TOP)/build/signoff/stacked_multiplier.sim.bandwidth
EXTRACTED := $(SIM)/netlists/stacked_multiplier.spice
GDS := $(TOP)/build/gds/stacked_multiplier.gds
BENCH_DECKS := $(TOP)/build/benches/offset.spice $(TOP)/build/benches/bandwidth.spice
STUDY_INPUTS := $(EXTRACTED) $(BENCH_DECKS) transient.spice.j2 threshold_steps.spice.j2

include ../study.mk

# signoff sim extracts the layout and runs the bandwidth bench at the study's corner
$(EXTRACTED): $(GDS) $(BENCH_DECKS)
	cd $(TOP) && signoff sim --out build/signoff/stacked_multiplier.sim.bandwidth signoff/stacked_multiplier.toml bandwidth \
		--corner fast_nmos_slow_pmos --at vdd=3.0

$(GDS):
	$(MAKE) -C $(TOP) gds

$(BENCH_DECKS):
	$(MAKE) -C $(TOP) benches
