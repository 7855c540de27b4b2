# dpa build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := dpa_buffer dpa_dac dpa_driver dpa_output dpa_detector dpa_comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3

.PHONY: all netlists layouts logic python test cal clean

all: netlists layouts logic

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

# TRIM LOGIC FOR D_COSIM
logic: build/logic/dpa_sar_cosim

build/logic/dpa_sar_cosim: rtl/dpa_sar.sv rtl/dpa_sar_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^

# PYTHON PACKAGES FOR THE MEASUREMENTS AND TESTS
python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# RUNS
# The main job: the calibration transient at the typical corner.
cal: netlists logic python
	signoff sim signoff/dpa.toml cal --corner typ

# Own tests, then the whole sign-off of every configuration; the open items
# are printed either way.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlists layouts logic python
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo; echo "== signoff/pending"; cat signoff/pending; exit $$status
