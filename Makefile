SIGNOFF ?= signoff
CONFIG := signoff/paurex.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all build main test spread clean

all: main

build: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -s sequencer_cosim -o $@ $<

main: build
	$(SIGNOFF) sim $(CONFIG) wake --corner tt
	$(SIGNOFF) sim $(CONFIG) step --corner tt

test: build
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

spread:
	$(PYTHON) benches/spread.py

clean:
	rm -rf build
