# dpa build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := dpa_buffer dpa_dac dpa_driver dpa_output dpa_detector dpa_comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3

BENCH_INCLUDES := build/benches/trim_codes.inc build/benches/step_codes.inc

.PHONY: all netlists layouts layout-plots logic logic-bench flow benches python test cal loop trim-mc trim-settling crossed band source-side accuracy datasheet-plots clean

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

# Own tests and the whole sign-off of every configuration; the open items are
# printed either way. The own tests and the detector's configuration (its DRC
# and three settling runs take about a quarter of an hour) run beside the long
# configuration from the start. Its planted faults come last and leave most
# cores idle for their longest run, so the other drawn cells' configurations
# start once its fault folder appears (or once it has ended). Each drawn cell's
# configuration runs on one core and prints after the long one.
CELL_CONFIGS  := $(wildcard signoff/dpa_*.toml)
EARLY_CONFIGS := signoff/dpa_detector.toml

test: netlists layouts logic benches python
	@mkdir -p build/cells; status=0; rm -rf build/signoff/dpa/faults; \
	cell() { name=$$(basename $$1 .toml); signoff run $$1 -j 1 > build/cells/$$name.log 2>&1; echo $$? > build/cells/$$name.status; }; \
	( $(PYTHON) -m pytest -q tests > build/pytest.log 2>&1; echo $$? > build/pytest.status ) & \
	for config in $(EARLY_CONFIGS); do cell $$config & done; \
	signoff run signoff/dpa.toml -j $$(nproc) > build/dpa.log 2>&1 & main=$$!; \
	while kill -0 $$main 2>/dev/null && [ ! -d build/signoff/dpa/faults ]; do sleep 10; done; \
	for config in $(filter-out $(EARLY_CONFIGS),$(CELL_CONFIGS)); do cell $$config & done; \
	wait $$main || status=1; \
	echo "== signoff run signoff/dpa.toml"; cat build/dpa.log; \
	wait; \
	for config in $(CELL_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo; echo "== signoff run $$config"; cat build/cells/$$name.log; \
	    test "$$(cat build/cells/$$name.status)" = 0 || status=1; \
	done; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	echo; echo "== pytest"; cat build/pytest.log; \
	test "$$(cat build/pytest.status)" = 0 || status=1; exit $$status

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

# trim at sf_hot with twice the settling before every measured window, to
# show that the windows are settled. The default include is written again
# afterwards.
trim-settling: all python
	$(PYTHON) benches/trim_codes.py trim --scale 2 > build/benches/trim_codes.inc
	signoff sim signoff/trim_settling.toml trim --corner sf_hot --out build/signoff/trim_settling > build/trim_settling.txt; \
	status=$$?; $(PYTHON) benches/trim_codes.py trim > build/benches/trim_codes.inc; \
	cat build/trim_settling.txt; exit $$status

# cal at fast_hot and sf_hot with a carrier whose second harmonic (0.1 V in
# cosine phase, 8 dB below the carrier) pulls the untrimmed duty below 46%, so
# the search decides its bits on the DAC's source side, and with en rising
# 2 ns before a cal_clk edge, so the first strobes come as early as en allows.
# Recorded in doc/source_side.md.
source-side: all python
	signoff sim signoff/dpa.toml cal --corner fast_hot,sf_hot --at h2=-0.1 --at ten=128n --at tstop=1.25u -j 2 \
	    --out build/signoff/source_side > build/source_side.txt; \
	status=$$?; cat build/source_side.txt; exit $$status

band: all python
	signoff sim signoff/dpa.toml cal --corner typ,sf_hot --at fc=4.02e8,4.05e8 -j 2 \
	    --out build/signoff/band > build/band.txt; \
	status=$$?; cat build/band.txt; exit $$status

crossed: all python
	signoff sim signoff/crossed.toml stability startup chain detector \
	    --corner ss_cold_high,ff_hot_low,ss_bcs,ff_wcs --samples 0 \
	    --out build/signoff/crossed > build/crossed.txt; \
	status=$$?; cat build/crossed.txt; exit $$status

# ACCURACY STUDY
# trim, cal, chain and the detector search at slow_cold and sf_hot, each with
# its own integration settings (new), with those of commit fb2fd63 restored in
# copies of the decks (old), and with half the old step limit (half). trim
# keeps its old settings, so it has no old run of its own. The detector search
# also runs at reltol 1e-5 (tight), since no step limit binds there. The
# longest runs go first. Recorded in doc/accuracy.md.
OLD_OPTIONS_trim      := method=gear reltol=1e-3 trtol=7
OLD_OPTIONS_cal       := method=gear reltol=1e-3 trtol=7
OLD_OPTIONS_cal_steps := method=gear reltol=1e-3 trtol=7
OLD_OPTIONS_chain     := method=gear reltol=1e-4 trtol=7
OLD_OPTIONS_detector  := method=gear reltol=1e-4 trtol=7
OLD_TMAX_cal       := 25p
OLD_TMAX_cal_steps := 25p
OLD_TMAX_chain     := 10p
OLD_DECKS := $(patsubst %,build/accuracy/benches/%.sp,trim cal cal_steps chain detector)
STUDY_RUNS := trim half slow_cold trim half sf_hot cal half slow_cold cal half sf_hot \
              trim new slow_cold trim new sf_hot \
              $(foreach bench,cal chain detector,$(foreach variant,old new,$(bench) $(variant) slow_cold $(bench) $(variant) sf_hot)) \
              chain half slow_cold chain half sf_hot detector half slow_cold detector half sf_hot \
              detector tight slow_cold detector tight sf_hot

build/accuracy/benches/%.sp: benches/%.sp
	@mkdir -p $(@D)
	sed -e 's/^\.options method=.*/.options $(OLD_OPTIONS_$*)/' \
	    $(if $(OLD_TMAX_$*),-e 's/^\.param tmax=.*/.param tmax=$(OLD_TMAX_$*)/') $< > $@
	@grep -q '^\.options $(OLD_OPTIONS_$*)$$' $@ || { echo "$< has no .options line to replace"; rm -f $@; exit 1; }

build/accuracy/tight/detector.sp: benches/detector.sp
	@mkdir -p $(@D)
	sed -e 's/^\.options method=.*/.options method=gear reltol=1e-5/' $< > $@
	@grep -q '^\.options method=gear reltol=1e-5$$' $@ || { echo "$< has no .options line to replace"; rm -f $@; exit 1; }

accuracy: all python $(OLD_DECKS) build/accuracy/tight/detector.sp
	echo $(STUDY_RUNS) | xargs -n 3 -P 8 sh benches/accuracy.sh
	grep -H . build/accuracy/*.cpu
