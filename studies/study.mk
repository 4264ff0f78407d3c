# Shared rules of the studies: each folder's run.py writes its results.md.
PYTHON ?= python3

.PHONY: all clean

all: results.md

results.md: run.py ../bench.py $(STUDY_INPUTS)
	$(PYTHON) run.py

clean:
	rm -rf runs results.md
