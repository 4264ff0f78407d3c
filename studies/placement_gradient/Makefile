TOP := ../..
PLACEMENT := $(TOP)/build/gds/stacked_multiplier.placement.csv
STUDY_INPUTS := $(PLACEMENT)

include ../study.mk

# the layout build writes the placement beside the GDS
$(PLACEMENT):
	$(MAKE) -C $(TOP) gds
