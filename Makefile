PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/foyertimer.toml
FIT_SOURCES := model/ft_trim_fit.sv model/ft_trim_fit_run.sv
MODEL_SOURCES := model/ft_trim_fit.sv model/ft_osc_model.sv model/ft_osc_model_run.sv
COUNTER_SOURCES := model/ft_trim_fit.sv model/ft_osc_model.sv rtl/ft_wake_counter.sv tb/ft_wake_counter_tb.sv

.PHONY: all build typical counter_tb test signoff layout layout_png crossings flow clean

all: build test

# The trim fit and the oscillator model, each with its runner, and the wake counter in its bench.
build:
	mkdir -p build/model build/counter
	iverilog -g2012 -s ft_trim_fit_run -o build/model/ft_trim_fit.vvp $(FIT_SOURCES)
	iverilog -g2012 -s ft_osc_model_run -o build/model/ft_osc_model.vvp $(MODEL_SOURCES)
	iverilog -g2012 -s ft_wake_counter_tb -o build/counter/ft_wake_counter_tb.vvp $(COUNTER_SOURCES)

# The oscillator at the typical corner: frequency, edge and power.
typical: layout
	signoff sim $(CONFIG) osc --corner tt --samples 0

# The wake counter's bench and reset test, as the counter_tb bench runs them.
counter_tb:
	mkdir -p build/counter_tb
	SIGNOFF_DIR=build/counter_tb $(PYTHON) scripts/counter_tb.py

test:
	$(PYTHON) -m pytest -q tests

# The drawn ft_ring and its picture for the documents.
layout:
	$(PYTHON) layout/ft_ring.py build/gds/ft_ring.gds

layout_png: layout
	$(PYTHON) layout/ft_ring_png.py build/gds/ft_ring.gds doc/ft_ring_layout.png

signoff: layout
	for config in signoff/foyertimer.toml signoff/ft_ring.toml signoff/crossings.toml; do signoff run $$config || exit 1; done

# Short benches at the crossings, outside CI; doc/crossings.rst records the results. Each bench
# leaves its figures in build/crossings/BENCH/spec/values.csv.
CROSSINGS := benches/crossings_all.toml
EVERY_CROSSING := ss_rc_low,ff_rc_high,ss_rc_low_cold,ff_rc_high_hot,sf_nominal,sf_cold,sf_cold_1v98,sf_hot,sf_hot_1v62,fs_nominal,fs_cold,fs_cold_1v98,fs_hot,fs_hot_1v62,ff_hot_1v62
crossings: layout
	mkdir -p build/crossings
	signoff sim $(CROSSINGS) iref_start iref_loop osc --corner $(EVERY_CROSSING) --out build/crossings/short | tee build/crossings/short.log
	signoff sim $(CROSSINGS) reach --corner ss_rc_low,ff_rc_high --out build/crossings/reach | tee build/crossings/reach.log
	signoff sim $(CROSSINGS) startup --corner ss_rc_low_cold,sf_cold,fs_cold,sf_hot,ff_rc_high_hot,ff_hot_1v62 --out build/crossings/startup | tee build/crossings/startup.log
	signoff sim $(CROSSINGS) char --corner sf_nominal,fs_nominal --out build/crossings/char | tee build/crossings/char.log

# The wake counter through the stock OpenROAD flow, timed at the slow and fast corners.
flow:
	bash flow/run.sh build/flow

clean:
	rm -rf build
