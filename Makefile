PYTHON ?= python3
CONFIG := signoff/foyertimer.toml
SV_MODEL := $(wildcard model/*.sv)

.PHONY: all build typical test signoff layout layout_png crossings clean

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

# The drawn ft_ring and its picture for the documents.
layout:
	$(PYTHON) layout/ft_ring.py build/gds/ft_ring.gds

layout_png: layout
	$(PYTHON) layout/ft_ring_png.py build/gds/ft_ring.gds doc/ft_ring_layout.png

signoff:
	signoff run $(CONFIG)

# Short benches at the crossings, outside CI; doc/crossings.rst records the results.
crossings:
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
