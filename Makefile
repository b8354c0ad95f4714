SHELL := /bin/bash
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
BUILD := $(CURDIR)/build

CASES := $(basename $(notdir $(wildcard tests/cases/*.tcl)))
LAYOUTS := $(CASES:%=build/gds/%.gds)
SPIRAL_CASES := $(basename $(notdir $(shell grep -l '^set generator \(spiral\|tank\)$$' tests/cases/*.tcl)))
EXTRACTED := $(SPIRAL_CASES:%=build/extracted/%.spice)
# every case reads the sizing's parameter file
SOURCES := $(wildcard lib/*.tcl) lib/current_limits.txt scripts/build_case.tcl scripts/cases.tcl sizing/mixer.param

.PHONY: all layouts extracted signoff test unit check pytest sizing sizing-check clean
.DELETE_ON_ERROR:

all: layouts check sizing
	$(MAKE) signoff

layouts: $(LAYOUTS)

# one run folder per case, since magic writes into its working folder
build/gds/%.gds: tests/cases/%.tcl $(wildcard tests/cases/*.tcl) $(SOURCES)
	rm -rf build/run/$* && mkdir -p build/run/$*
	cd build/run/$* && CASE=$(CURDIR)/$< BUILD=$(BUILD) \
		$(MAGIC) $(CURDIR)/scripts/build_case.tcl </dev/null >build.log 2>&1 \
		|| { tail -20 build.log; exit 1; }
	test -s build/spice/$*.spice

# the own netlists of the cells that hold spirals, which Magic can't extract
extracted: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds scripts/extract_spiral.tcl models/inductor2.spice $(SOURCES)
	rm -rf build/run/extract/$* && mkdir -p build/run/extract/$*
	cd build/run/extract/$* && CELL=$* BUILD=$(BUILD) \
		$(MAGIC) $(CURDIR)/scripts/extract_spiral.tcl </dev/null >extract.log 2>&1 \
		|| { tail -20 extract.log; exit 1; }
	test -s $@

# ring closure, symmetry and current density of the built cells
check: layouts
	$(PYTHON_EXE) -B checks/layout_check.py --config checks/layout.toml --gds build/gds
	$(PYTHON_EXE) -B checks/current_density.py --gds build/gds --currents build/cases $(CASES)

pytest: layouts
	$(PYTHON_EXE) -B -m pytest -q -p no:cacheprovider tests/python 2>&1 | tee build/pytest.log; \
		test $${PIPESTATUS[0]} = 0

# the design from the kit's operating points at every corner; the
# parameter file and the manual's table are committed
sizing:
	rm -rf build/sizing && mkdir -p build/sizing
	tclsh sizing/sizing.tcl build/sizing sizing/mixer.param | tee build/sizing/sizing.log; test $${PIPESTATUS[0]} = 0
	tclsh sizing/table.tcl build/sizing/figures.txt doc/sizing_table.rst

# a fresh run must write the committed parameter file again
sizing-check:
	rm -rf build/sizing_check && mkdir -p build/sizing_check
	tclsh sizing/sizing.tcl build/sizing_check build/sizing_check/mixer.param >build/sizing_check/sizing.log
	cmp sizing/mixer.param build/sizing_check/mixer.param

# signoff empties its own folder only, but runs last so that a failing
# own check is seen first
signoff: layouts extracted
	signoff run signoff/mixer.toml

unit: layouts extracted
	rm -rf build/run/unit && mkdir -p build/run/unit
	cd build/run/unit && BUILD=$(BUILD) ROOT=$(CURDIR) PYTHON_EXE=$(PYTHON_EXE) \
		$(MAGIC) $(CURDIR)/tests/tcl/all.tcl </dev/null >unit.log 2>&1; \
		status=$$?; grep '^\(==== \|---- \|unit tests\)' unit.log; \
		test $$status = 0 && grep -q '^unit tests: [1-9][0-9]* passed, 0 failed, 0 skipped$$' unit.log

test: unit check pytest sizing-check
	$(MAKE) signoff

clean:
	rm -rf build
