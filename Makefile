# SAPCT build and verification

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/sapct.toml
CORNER ?= tt
RUNS := build/runs

.PHONY: all setup layout lef layout-png extracted main test signoff sim crossings wakeup-phases curves model-curves small-signal noise-breakdown overload mode-change linearity jitter clean

all: main

# install the Python packages the model and measurements use
setup: build/.setup
build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

# leaf cells, the integrators placed from them and the macro, drawn from the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := ota network1 network2 integrator1 integrator2 comparator dac bias vcm sapct
layout: build/layout/sapct.gds
build/layout/sapct.gds: layout/core.tcl $(DRAWN:%=layout/%.tcl)
	rm -rf build/layout build/lef && mkdir -p build/layout build/lef
	for cell in $(DRAWN); do \
	    $(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 || { tail -20 build/layout/$$cell.log; exit 1; }; \
	    ! grep -n "^Error" build/layout/$$cell.log || exit 1; \
	    test -s build/layout/$$cell.gds || exit 1; \
	done
	test -s build/lef/sapct.lef

# the macro's LEF abstract, written from its layout
lef: build/layout/sapct.gds
	mkdir -p lef
	cp build/lef/sapct.lef lef/sapct.lef

# layout plot for the datasheet
layout-png: build/layout/sapct.gds
	$(PYTHON_EXE) scripts/layout_png.py

# their extraction by signoff, with parallel units and series strips merged to the schematic's pieces
extracted: build/reduced/sapct.spice
LEAVES := ota network1 network2 comparator dac bias vcm
MACRO := sapct integrator1 integrator2 $(LEAVES)
build/reduced/sapct.spice: build/layout/sapct.gds scripts/reduce_extracted.py $(MACRO:%=cells/%.spice)
	signoff extract signoff/integrator1.toml ota network1 network2
	signoff extract signoff/blocks.toml comparator dac bias vcm
	signoff extract signoff/macro.toml sapct
	mkdir -p build/reduced
	for cell in $(LEAVES); do \
	    $(PYTHON) scripts/reduce_extracted.py build/extracted/$$cell.spice build/reduced/$$cell.spice cells/$$cell.spice || exit 1; \
	done
	$(PYTHON) scripts/reduce_extracted.py build/extracted/sapct.spice build/reduced/sapct.spice $(MACRO:%=cells/%.spice)

# whole modulator at the typical corner in fast mode
main: setup extracted
	signoff sim $(CONFIG) swing_fast --corner $(CORNER)

# measurement and model tests
test: setup
	$(PYTHON) -m pytest -q tests

# every row at every corner
signoff: setup extracted
	signoff run $(CONFIG)

# one bench at one corner, e.g. make sim BENCH=wakeup CORNER=slow
sim: setup extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# recorded runs too long or too many for CI
crossings: setup
	$(PYTHON) scripts/crossings.py

# harmonic distortion at three input levels on the transistors at tt, written to doc/linearity.md
# signoff sim exits non-zero where a level misses the -3 dBFS row, so the script checks the runs itself
linearity: setup extracted
	signoff sim $(CONFIG) linearity --corner tt --at level=-6,-3,-1 -j 3 --out build/linearity || true
	$(PYTHON) scripts/linearity.py build/linearity/spec/linearity "make linearity on commit $$(git rev-parse --short HEAD)"

# overload and mode-change records on the transistors, written to doc/
overload: setup
	$(PYTHON) scripts/records.py overload

mode-change: setup
	$(PYTHON) scripts/records.py mode-change

# wake-up and loop filter plots for the datasheet, at the typical corner without mismatch samples
curves: setup extracted
	signoff sim $(CONFIG) wakeup --corner tt --samples 0 --out build/curves/wakeup
	signoff sim $(CONFIG) swing_fast --corner tt --out build/curves/swing_fast
	$(PYTHON) scripts/plots.py wakeup build/curves/wakeup/spec/wakeup/tt doc/wakeup.png
	$(PYTHON) scripts/plots.py swing build/curves/swing_fast/spec/swing_fast/tt doc/swing.png

# model SNDR against input level, the model spectrum and the model at overload, from the block runs at tt
# signoff sim exits non-zero on a missed row too, so the script checks the figures itself
# the overload rows read make overload's runs in build/records/runs, so run it first
model-curves: setup extracted
	signoff sim $(CONFIG) model --corner tt --out build/curves/model || true
	$(PYTHON) scripts/model_curves.py build/curves/model/spec/model/tt "the model bench at tt (make model-curves)"

# model SNDR against clock jitter from the block runs at tt, with the harmonic bench on 100 ohm references
# beside it on the transistors, written to doc/jitter.md and doc/jitter.png
# signoff sim exits non-zero on a missed row too, so the script checks the figures itself
jitter: setup extracted
	signoff sim $(CONFIG) model --corner tt --out build/jitter/model || true
	$(PYTHON) scripts/jitter.py build/jitter/model/spec/model/tt "make jitter on commit $$(git rev-parse --short HEAD)"

# model SNDR at low levels, dynamic range and idle tones from the block runs at tt, written to doc/small_signal.md
# signoff sim exits non-zero on a missed row too, so the script checks the figures itself
# the transistor idle-tone row takes about an hour, so run python3 scripts/small_signal.py transistors first to add it
small-signal: setup extracted
	signoff sim $(CONFIG) model --corner tt --out build/small_signal/model || true
	$(PYTHON) scripts/small_signal.py model build/small_signal/model/spec/model/tt "the model bench at tt (make small-signal) on commit $$(git rev-parse --short HEAD)"

# noise of the first integrator by device group at tt, written to doc/noise.md
# a missed row also makes signoff sim exit non-zero, so the script checks the run itself
noise-breakdown: setup extracted
	rm -rf build/noise
	signoff sim $(CONFIG) noise --corner tt --out build/noise || true
	$(PYTHON) scripts/noise_breakdown.py build/noise tt

clean:
	rm -rf build
