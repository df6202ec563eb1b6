PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/foyertimer.toml
FIT_SOURCES := model/ft_trim_fit.sv model/ft_trim_fit_run.sv
MODEL_SOURCES := model/ft_trim_fit.sv model/ft_osc_model.sv model/ft_osc_model_run.sv
COUNTER_SOURCES := model/ft_trim_fit.sv model/ft_osc_model.sv rtl/ft_wake_counter.sv tb/ft_wake_counter_tb.sv
SEARCH_SOURCES := model/ft_trim_fit.sv model/ft_osc_model.sv rtl/ft_trim_search.sv tb/ft_trim_search_tb.sv

.PHONY: all build typical counter_tb search_tb search_cosim code_step test signoff layout extract lef layout_png crossings flow search_flow trim_curve power_budget plots clean

all: build test

# The trim fit and the oscillator model, each with its runner, and the wake counter and the trim
# search in their benches.
build:
	mkdir -p build/model build/counter build/search
	iverilog -g2012 -s ft_trim_fit_run -o build/model/ft_trim_fit.vvp $(FIT_SOURCES)
	iverilog -g2012 -s ft_osc_model_run -o build/model/ft_osc_model.vvp $(MODEL_SOURCES)
	iverilog -g2012 -s ft_wake_counter_tb -o build/counter/ft_wake_counter_tb.vvp $(COUNTER_SOURCES)
	iverilog -g2012 -s ft_trim_search_tb -o build/search/ft_trim_search_tb.vvp $(SEARCH_SOURCES)

# The oscillator at the typical corner: frequency, edge and power.
typical: layout extract
	signoff sim $(CONFIG) osc --corner tt --samples 0

# The wake counter's bench and reset test, as the counter_tb bench runs them.
counter_tb:
	mkdir -p build/counter_tb
	SIGNOFF_DIR=build/counter_tb $(PYTHON) scripts/counter_tb.py

# The trim search's bench over its whole matrix, as the search_tb bench runs it (about two minutes).
search_tb:
	mkdir -p build/search_tb
	SIGNOFF_DIR=build/search_tb $(PYTHON) scripts/search_tb.py

# The trim search on the macro at the typical corner, in ngspice with the logic in Icarus, and the
# periods after the largest code step that size its settling.
search_cosim: layout extract
	signoff sim $(CONFIG) search_cosim --corner tt --out build/search_cosim

code_step: layout extract
	signoff sim $(CONFIG) code_step --corner tt,ss_cold,ff_hot --out build/code_step

test:
	$(PYTHON) -m pytest -q tests

# The drawn blocks and the two macros that place them (the 8 kHz ring or the 32.768 kHz one),
# their LEF abstracts and the pictures for the documents.
LEAVES := ft_iref ft_trim ft_ring ft_schmitt
layout:
	for cell in $(LEAVES); do $(PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; done
	$(PYTHON) layout/ft_ring.py build/gds/ft_ring_32k.gds 32k
	$(PYTHON) layout/foyertimer.py build/gds build/gds/foyertimer.gds
	$(PYTHON) layout/foyertimer.py build/gds build/gds/foyertimer_32k.gds 32k

# The project's extracted netlists: Magic's, with every res_xhigh_po length times xhigh_tc and
# identical parallel MOSFETs merged (scripts/pex_netlist.py). Their configurations name the
# project's netlist through [vars] pex, which is emptied here to extract Magic's first. ft_ring and
# ft_schmitt are simulated from Magic's own, extracted here too so that the name test reads every cell.
PEX_CELLS := ft_iref:signoff/ft_iref.toml ft_trim:signoff/ft_trim.toml foyertimer:signoff/foyertimer_macro.toml \
             foyertimer_32k:signoff/foyertimer_32k_macro.toml
MAGIC_CELLS := ft_ring:signoff/ft_ring.toml ft_ring_32k:signoff/ft_ring_32k.toml ft_schmitt:signoff/ft_schmitt.toml
extract:
	mkdir -p build/pex
	for entry in $(PEX_CELLS); do \
	  signoff extract -D pex= $${entry#*:} $${entry%%:*} || exit 1; \
	  $(PYTHON) scripts/pex_netlist.py build/extracted/$${entry%%:*}.spice build/pex/$${entry%%:*}.spice || exit 1; \
	done
	for entry in $(MAGIC_CELLS); do signoff extract $${entry#*:} $${entry%%:*} || exit 1; done

lef:
	mkdir -p build/lef
	bash layout/lef.sh build/gds/foyertimer.gds build/lef/foyertimer.lef
	bash layout/lef.sh build/gds/foyertimer_32k.gds build/lef/foyertimer_32k.lef

layout_png: layout
	$(PYTHON) layout/picture.py build/gds/ft_ring.gds doc/ft_ring_layout.png
	$(PYTHON) layout/picture.py build/gds/foyertimer.gds doc/foyertimer_layout.png 640
	$(PYTHON) layout/picture.py build/gds/foyertimer_32k.gds doc/foyertimer_32k_layout.png 640

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: layout extract lef
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# Short benches at the crossings for both macros, outside CI; doc/crossings.rst records the results.
# Each call leaves its figures in build/crossings/CALL/spec/values.csv and its log, which ends with
# the call's wall and CPU time, in build/crossings/CALL.log. char runs one corner at a time with
# CHAR_JOBS=2, so that every call keeps to two simulations. Every call runs even after a miss, and
# the target fails at the end if any call missed a row or failed.
CROSSINGS := benches/crossings_all.toml
CROSSINGS_32K := benches/crossings_all_32k.toml
EVERY_CROSSING := ss_rc_low,ff_rc_high,ss_rc_low_cold,ff_rc_high_hot,sf_nominal,sf_cold,sf_cold_1v98,sf_hot,sf_hot_1v62,fs_nominal,fs_cold,fs_cold_1v98,fs_hot,fs_hot_1v62,ff_hot_1v62
PASSIVE_CROSSINGS := ss_rc_low,ff_rc_high
STARTUP_CROSSINGS := ss_rc_low_cold,sf_cold,fs_cold,sf_hot,ff_rc_high_hot,ff_hot_1v62
SKEWED_CROSSINGS := sf_nominal,fs_nominal
crossing_run = ( TIMEFORMAT="$(1): wall %R s, CPU %U s user and %S s system"; \
                 time signoff sim $(2) --out build/crossings/$(1) 2>&1 ) 2>&1 | tee build/crossings/$(1).log \
               || echo $(1) >> build/crossings/missed
crossings: export CHAR_JOBS := 2
crossings: layout extract
	mkdir -p build/crossings
	rm -f build/crossings/missed
	$(call crossing_run,short,$(CROSSINGS) iref_start iref_loop osc --corner $(EVERY_CROSSING) -j 2)
	$(call crossing_run,reach,$(CROSSINGS) reach --corner $(PASSIVE_CROSSINGS) -j 2)
	$(call crossing_run,startup,$(CROSSINGS) startup --corner $(STARTUP_CROSSINGS) -j 2)
	$(call crossing_run,char,$(CROSSINGS) char --corner $(SKEWED_CROSSINGS) -j 1)
	$(call crossing_run,osc_32k,$(CROSSINGS_32K) osc --corner $(EVERY_CROSSING) -j 2)
	$(call crossing_run,reach_32k,$(CROSSINGS_32K) reach --corner $(PASSIVE_CROSSINGS) -j 2)
	$(call crossing_run,startup_32k,$(CROSSINGS_32K) startup --corner $(STARTUP_CROSSINGS) -j 2)
	$(call crossing_run,char_32k,$(CROSSINGS_32K) char --corner $(SKEWED_CROSSINGS) -j 1)
	@if [ -s build/crossings/missed ]; then echo "crossings: a row missed or a run failed in" $$(cat build/crossings/missed); exit 1; fi

# The wake counter through the stock OpenROAD flow, timed at the slow and fast corners.
flow:
	bash flow/run.sh build/flow

# The trim search through the same flow, with ref_clk at 32 MHz.
search_flow:
	bash flow/run.sh build/search_flow ft_trim_search

# Transistor periods at nine trim codes, 1.8 V and 27 C, at three corners, outside CI. One corner
# at a time with CHAR_JOBS=2 keeps it to two simulations. The copy in doc/data is committed and
# names the commit that made it.
TRIM_CURVE_RUN := build/trim_curve/runs
SHEET_CORNERS := tt ss_cold ff_hot
TRIM_CURVE_TABLES = $(foreach corner,$(SHEET_CORNERS),$(TRIM_CURVE_RUN)/spec/trim_curve/$(corner)/trim_curve.csv)
trim_curve: layout extract
	mkdir -p build/trim_curve doc/data
	CHAR_JOBS=2 signoff sim benches/trim_curve.toml trim_curve --corner tt,ss_cold,ff_hot -j 1 --out $(TRIM_CURVE_RUN) | tee build/trim_curve/runs.log
	{ echo "# transistor periods, extracted macro, from make trim_curve at commit $$(git describe --always --dirty)"; \
	  head -n 1 $(word 1,$(TRIM_CURVE_TABLES)); tail -q -n +2 $(TRIM_CURVE_TABLES); } > build/trim_curve/trim_curve.csv
	cp build/trim_curve/trim_curve.csv doc/data/trim_curve.csv

# Power budget from the macro's loads against the power bench at tt, outside CI. The script sweeps
# the devices on the switched nodes and reruns the power deck once with an ammeter in each
# switching PMOS of the ring, on one core (about two minutes in all).
POWER_RUN := build/power_budget/run
power_budget: layout extract
	mkdir -p build/power_budget
	signoff sim $(CONFIG) power --corner tt -j 1 --out $(POWER_RUN)
	$(PYTHON) scripts/power_budget.py --netlist build/pex/foyertimer.spice --power $(POWER_RUN)/spec/power/tt \
	  --work build/power_budget/work | tee build/power_budget/budget.txt

# Datasheet plots, which need matplotlib. CHAR_RUN holds the char folders of a sign-off run of
# foyertimer.toml, and STARTUP_RUN a run of the startup bench at tt:
#   signoff sim signoff/foyertimer.toml startup --corner tt -j 2 --out build/runs/startup_tt
CHAR_RUN ?= build/signoff/foyertimer/spec/char
STARTUP_RUN ?= build/runs/startup_tt
CHAR_RECORDS = $(foreach corner,$(SHEET_CORNERS),$(corner)=$(CHAR_RUN)/$(corner)_temp_27_vdd_1.8/char.json)
plots:
	$(PYTHON) doc/plots/plot_freq_supply_temp.py --out doc/freq_supply_temp.png $(CHAR_RECORDS)
	$(PYTHON) doc/plots/plot_trim_curve.py --out doc/trim_curve.png doc/data/trim_curve.csv $(CHAR_RECORDS)
	$(PYTHON) doc/plots/plot_startup.py --out doc/startup.png $(STARTUP_RUN)/spec/startup/tt/startup.txt

clean:
	rm -rf build
