SIGNOFF ?= signoff
CONFIG := signoff/paurex.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
# the klayout module with the kit's PCells
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS := ea refctl

# crossings of the ranges: the short bench of each block, run by hand and never by CI
CROSSINGS_CONFIG := crossings/paurex.toml
CROSSINGS := ss_cold_3v6,ff_hot_2v7,ff_cold_slowrc,ss_hot_fastrc
CROSSING_BENCHES := eaop fvf arc loadreg loop step onset limit startup nodvdd idle psrr wake
CROSSINGS_OUT := build/signoff/crossings
JOBS ?= 2

.PHONY: all build layout layout-views main test crossings crossings-table spread flow clean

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

test: build
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

crossings: build
	status=0; \
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out $(CROSSINGS_OUT) \
		|| status=$$?; \
	$(MAKE) --no-print-directory crossings-table && exit $$status

crossings-table:
	$(PYTHON) crossings/table.py $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) doc/crossings.rst

spread:
	$(PYTHON) benches/spread.py

# the flow bench by hand, into build/flow
flow:
	rm -rf build/flow
	$(PYTHON) flow/flow.py build/flow

clean:
	rm -rf build
