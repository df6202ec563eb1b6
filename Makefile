PYTHON ?= python3
CONFIG := signoff/foyertimer.toml
SV_MODEL := $(wildcard model/*.sv)

.PHONY: all build typical test signoff crossings clean

all: build test

# Compiles every SystemVerilog source, so a syntax error stops the build.
build:
	mkdir -p build/model
	iverilog -g2012 -o build/model/ft_model.vvp $(SV_MODEL)

# The oscillator at the typical corner: frequency, edge and power.
typical:
	signoff sim $(CONFIG) osc --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Short benches at the crossings, outside CI; doc/crossings.rst records the results.
crossings:
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
