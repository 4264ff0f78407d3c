TOP := ../..
PLACEMENT := $(TOP)/build/gds/stacked_multiplier.placement.csv
BLOCK_PLACEMENT := $(TOP)/build/gds/differential_multiplier.placement.csv
STUDY_INPUTS := $(PLACEMENT) $(BLOCK_PLACEMENT) $(TOP)/design/differential_sizes.toml

include ../study.mk

# the layout builds write each placement beside its GDS
$(PLACEMENT):
	$(MAKE) -C $(TOP) gds

$(BLOCK_PLACEMENT):
	$(MAKE) -C $(TOP) differential-gds
