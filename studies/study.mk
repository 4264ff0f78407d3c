# Shared rules of the studies: each folder's run.py writes its results.md.
TOP ?= ../..
PYTHON ?= $(TOP)/.venv/bin/python
DRAMUL_WORKERS ?= 2
export DRAMUL_WORKERS

.PHONY: all clean

all: results.md

results.md: run.py $(wildcard $(TOP)/dramul/*.py) $(TOP)/design/sizes.toml \
		$(TOP)/signoff/stacked_multiplier.limits.toml $(STUDY_INPUTS)
	test -x $(PYTHON) || $(MAKE) -C $(TOP) venv
	$(PYTHON) run.py

clean:
	rm -rf runs results.md
