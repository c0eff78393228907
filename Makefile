SIGNOFF ?= signoff
CONFIG := signoff/paurex.toml
PYTHON ?= python3

.PHONY: all build main test signoff clean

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
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
