PYTHON ?= python3

.PHONY: all clean

all: results.md

results.md: run.py ../bench.py
	$(PYTHON) run.py

clean:
	rm -rf runs results.md
