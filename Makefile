# SAPCT build and verification

PYTHON ?= python3
CONFIG := signoff/sapct.toml
CORNER ?= tt
RUNS := build/runs

.PHONY: all setup main test signoff sim crossings wakeup-phases clean

all: main

# install the Python packages the model and measurements use
setup: build/.setup
build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

# whole modulator at the typical corner in fast mode
main: setup
	signoff sim $(CONFIG) swing_fast --corner $(CORNER)

# measurement and model tests
test: setup
	$(PYTHON) -m pytest -q tests

# every row at every corner
signoff: setup
	signoff run $(CONFIG)

# one bench at one corner, e.g. make sim BENCH=wakeup CORNER=slow
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# recorded runs too long or too many for CI
crossings: setup
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
