# dpa build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := dpa_buffer dpa_dac dpa_driver dpa_output dpa_detector dpa_comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3

BENCH_INCLUDES := build/benches/trim_codes.inc build/benches/step_codes.inc

.PHONY: all netlists layouts layout-plots logic logic-bench flow benches python test cal loop trim-mc trim-settling crossed band datasheet-plots clean

all: netlists layouts logic benches

# LEAF NETLISTS
# xschem exits 0 even when it leaves kit devices out, so the netlist is
# rejected on its 'IS MISSING' comment.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi

build/xschem:
	mkdir -p $@

clean:
	rm -rf build

# DRAWN CORE
# Each script runs in build/layout and must end by writing CELL.gds there.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := $(patsubst layout/%.tcl,%,$(wildcard layout/dpa_*.tcl))
layouts: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "$< wrote no GDS"; exit 1; }

# Small pictures of the drawn cells for doc/, with the Python that has klayout.
PYTHON_EXE ?= python3
layout-plots: layouts
	for cell in $(DRAWN); do $(PYTHON_EXE) doc/plot_layout.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done

# GENERATED BENCH SOURCES
benches: $(BENCH_INCLUDES)

build/benches/trim_codes.inc: benches/trim_codes.py
	@mkdir -p build/benches
	$(PYTHON) $< trim > $@

build/benches/step_codes.inc: benches/trim_codes.py
	@mkdir -p build/benches
	$(PYTHON) $< steps > $@

# TRIM LOGIC FOR D_COSIM
logic: build/logic/dpa_sar_cosim build/logic/dpa_model_run

build/logic/dpa_sar_cosim: rtl/dpa_sar.sv rtl/dpa_sar_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^

build/logic/dpa_model_run: rtl/dpa_sar.sv model/dpa_model.sv model/dpa_model_run.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-sensitivity-entire-array -o $@ $^

# LOGIC TESTBENCH AND ROUTED LOGIC
# Both also run in CI as command benches of signoff/dpa.toml.
logic-bench: logic
	sh tb/run.sh

flow:
	bash flow/run.sh

# PYTHON PACKAGES FOR THE MEASUREMENTS AND TESTS
python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# RUNS
# The main job: the calibration transient at the typical corner.
cal: netlists layouts logic benches python
	signoff sim signoff/dpa.toml cal --corner typ

# Own tests, then the whole sign-off of every configuration; the open items
# are printed either way. The drawn cells' own configurations are short, so
# they run beside the long one, on one core each, and print after it.
CELL_CONFIGS := $(wildcard signoff/dpa_*.toml)

test: netlists layouts logic benches python
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/cells; status=0; \
	for config in $(CELL_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config -j 1 > build/cells/$$name.log 2>&1; echo $$? > build/cells/$$name.status ) & \
	done; \
	echo "== signoff run signoff/dpa.toml"; signoff run signoff/dpa.toml -j 8 || status=1; \
	wait; \
	for config in $(CELL_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo; echo "== signoff run $$config"; cat build/cells/$$name.log; \
	    test "$$(cat build/cells/$$name.status)" = 0 || status=1; \
	done; \
	echo; echo "== signoff/pending"; cat signoff/pending; exit $$status

# DATASHEET PLOTS
# The PNGs in doc/ from a finished sign-off run and the band runs. LABEL
# names the run in every footnote, e.g. LABEL="CI run on commit 1a2b3c4".
RUN  ?= build/signoff/dpa
BAND ?= build/signoff/band

datasheet-plots: build/doc-python.stamp
	@test -n "$(LABEL)" || { echo "set LABEL to name the run, e.g. LABEL='CI run on commit 1a2b3c4'"; exit 1; }
	$(PYTHON) doc/plot_datasheet.py --run $(RUN) --band $(BAND) --label "$(LABEL)" --out doc

build/doc-python.stamp: doc/requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r doc/requirements.txt
	touch $@

# RECORDED RUNS OUTSIDE CI
# cal with eight mismatch samples at three corners and with en dropped once,
# trim with eight mismatch samples at its two steepest corners, the shortest
# bench of each block at the crossed corners, and cal with the carrier at the
# band edges.
loop: all python
	signoff sim signoff/loop.toml cal --out build/signoff/loop > build/loop.txt; \
	status=$$?; cat build/loop.txt; exit $$status

trim-mc: all python
	signoff sim signoff/trim_mc.toml trim --corner sf_hot,slow_cold -j 8 \
	    --out build/signoff/trim_mc > build/trim_mc.txt; \
	status=$$?; cat build/trim_mc.txt; exit $$status

# trim at sf_hot with code windows twice as long, to show how far the 40 ns
# windows' settling reaches the step figure. The default include is written
# again afterwards.
trim-settling: all python
	$(PYTHON) benches/trim_codes.py trim --window 80 > build/benches/trim_codes.inc
	signoff sim signoff/dpa.toml trim --corner sf_hot --out build/signoff/trim_settling > build/trim_settling.txt; \
	status=$$?; $(PYTHON) benches/trim_codes.py trim > build/benches/trim_codes.inc; \
	cat build/trim_settling.txt; exit $$status

band: all python
	signoff sim signoff/dpa.toml cal --corner typ,sf_hot --at fc=4.02e8,4.05e8 -j 2 \
	    --out build/signoff/band > build/band.txt; \
	status=$$?; cat build/band.txt; exit $$status

crossed: all python
	signoff sim signoff/crossed.toml stability startup chain detector \
	    --corner ss_cold_high,ff_hot_low,ss_bcs,ff_wcs --samples 0 \
	    --out build/signoff/crossed > build/crossed.txt; \
	status=$$?; cat build/crossed.txt; exit $$status
