PYTHON ?= python3
TOP := ../..
PLACEMENT := $(TOP)/build/gds/stacked_multiplier.placement.csv

.PHONY: all clean

all: results.md

results.md: run.py ../bench.py $(PLACEMENT) $(TOP)/design/sizes.toml
	$(PYTHON) run.py

# the layout build writes the placement beside the GDS
$(PLACEMENT):
	$(MAKE) -C $(TOP) gds

clean:
	rm -rf runs results.md
