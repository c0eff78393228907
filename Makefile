SIGNOFF ?= signoff
CONFIG := signoff/paurex.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
# the klayout module with the kit's PCells
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS := ea refctl pass divider bias lvlshift pushpull

# crossings of the ranges: the short bench of each block, run by hand and never by CI
CROSSINGS_CONFIG := crossings/paurex.toml
CROSSINGS := ss_cold_3v6,ff_hot_2v7,ff_cold_slowrc,ss_hot_fastrc
CROSSING_BENCHES := eaop fvf arc loadreg loop step onset limit startup nodvdd idle psrr wake
CROSSINGS_OUT := build/signoff/crossings
JOBS ?= 2

# loop over the output capacitor's ESR at every corner, and the datasheet's curves, run by hand and never by CI
ESR_VALUES := 0.01,0.02,0.05,0.1,0.2,0.3,0.5,0.7,1.0
ESR_CAPACITORS := 1u,2.2u
ESR_CORNERS := tt,ss_cold,ff_hot,ff_cold_slowrc
ESR_OUT := build/signoff/esr

.PHONY: all build layout layout-views main test crossings crossings-table esr datasheet datasheet-tables spread flow clean

all: main

build: build/sequencer.vvp layout

# drawn blocks and the netlists that the regulator simulates
layout: $(LAYOUTS:%=build/gds/%.gds) $(LAYOUTS:%=build/pex/%.spice)

build/gds/%.gds: layout/%.py layout/common.py
	$(LAYOUT_PYTHON) layout/$*.py $@

build/pex/%.spice: build/gds/%.gds cells/%.spice layout/extract.py
	$(PYTHON) layout/extract.py $*

# committed views of the drawn blocks
layout-views: layout
	for cell in $(LAYOUTS); do $(LAYOUT_PYTHON) layout/common.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; done

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -s sequencer_cosim -o $@ $<

main: build
	$(SIGNOFF) sim $(CONFIG) wake --corner tt
	$(SIGNOFF) sim $(CONFIG) step --corner tt

# the regulator's sign-off takes most of the time, so the blocks' own run beside it, each printed whole
SIGNOFF_NAMES := $(notdir $(basename $(CONFIG))) $(filter-out $(notdir $(basename $(CONFIG))),$(notdir $(basename $(CONFIGS))))
SIGNOFF_JOBS ?= 3

test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory -k -j $(SIGNOFF_JOBS) --output-sync=target $(SIGNOFF_NAMES:%=signoff-%)

signoff-%:
	$(SIGNOFF) run signoff/$*.toml

crossings: build
	status=0; \
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out $(CROSSINGS_OUT) \
		|| status=$$?; \
	$(MAKE) --no-print-directory crossings-table && exit $$status

crossings-table:
	$(PYTHON) crossings/table.py $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) doc/crossings.rst

# signoff sim exits 1 where a point misses a loop row; esr.py fails on a point with no value
esr: build
	rm -rf $(ESR_OUT)
	-$(SIGNOFF) sim $(CONFIG) loop --corner $(ESR_CORNERS) --at esr=$(ESR_VALUES) --at cout=$(ESR_CAPACITORS) -j 3 --out $(ESR_OUT)
	$(PYTHON) datasheet/esr.py $(CONFIG) $(ESR_OUT) $(ESR_VALUES) $(ESR_CAPACITORS) doc/esr.rst

# the tables read the last whole sign-off of the regulator, which make test leaves in build/signoff/paurex
SIGNOFF_RUN ?= build/signoff/paurex
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)

datasheet: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) datasheet/curves.py
	$(MAKE) --no-print-directory datasheet-tables

datasheet-tables:
	$(PYTHON) datasheet/characteristics.py $(SIGNOFF_RUN) $(RUN_COMMIT) doc/datasheet

spread:
	$(PYTHON) benches/spread.py

# the flow bench by hand, into build/flow
flow:
	rm -rf build/flow
	$(PYTHON) flow/flow.py build/flow

clean:
	rm -rf build
