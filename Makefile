SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
# The package runs from the working tree, so that a copy of the project (a planted fault) runs its own code
LAZSLOPE := $(BIN)/python -m lazslope
DESIGN := designs/widlar_peaking.toml
ARRAYS := wp_nmos_mirror wp_pmos_mirror
REGIONS := wp_r1 wp_r4 wp_startup
# The cells that the layout check reads: the arrays and every region
CHECKED := $(ARRAYS) $(REGIONS)
NETLISTS := $(ARRAYS) $(REGIONS) widlar_peaking
CONFIGS := widlar_peaking wilson_widlar
SOURCES := $(wildcard lazslope/*.py lazslope/layout/*.py)
TEMPLATES := $(wildcard lazslope/templates/*.sp)
FIT_SOURCES := $(wildcard lazslope/fit/*.py)
SIZING_SOURCES := $(wildcard lazslope/sizing/*.py lazslope/method/*.py) $(FIT_SOURCES) lazslope/design.py
COEFFICIENTS := data/tc/sg13g2.toml
# The loop predictor's table reader, loaded with ctypes
LIBRARY := build/lib/liblazslope_interpolate.so
CFLAGS := -O3 -fPIC -shared -ffp-contract=off -Wall -Wextra -Werror

.PHONY: all netlists benches cells layouts check-layout check-resistance fit check-fit fit-report tables library size fresh-design signoff test bench clean

all: check-layout check-resistance check-fit tables signoff

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Netlists for sign-off go to build/cells, and [[rebuilt]] compares them with the committed cells/
build/cells/%.spice: $(DESIGN) $(SOURCES) $(VENV)/ready
	$(LAZSLOPE) netlist $* --out build/cells

build/gds/%.gds: $(DESIGN) $(SOURCES) $(VENV)/ready
	$(LAZSLOPE) layout $* --out build/gds

netlists: $(NETLISTS:%=build/cells/%.spice)

# Benches for sign-off go to build/benches, and [[rebuilt]] compares them with the committed benches/
build/benches/%/done: $(TEMPLATES) $(SOURCES) $(VENV)/ready
	$(LAZSLOPE) benches $* --out build/benches/$*
	touch $@

benches: build/benches/widlar_peaking/done

layouts: $(ARRAYS:%=build/gds/%.gds) $(REGIONS:%=build/gds/%.gds)

# Rewrite the committed netlists and benches after a change of the design, the writer or a template
cells: $(VENV)/ready
	for cell in $(NETLISTS); do $(LAZSLOPE) netlist $$cell --out cells || exit 1; done
	$(LAZSLOPE) benches widlar_peaking --out benches/widlar_peaking

check-layout: layouts
	$(LAZSLOPE) check-layout $(CHECKED:%=build/gds/%.gds)

# Each resistor region as signoff extracts it, against the design's resistance from the device data
check-resistance: layouts
	$(LAZSLOPE) check-resistance

# Rewrite the committed coefficients after a change of the fit or of the kit
fit: $(VENV)/ready
	$(LAZSLOPE) fit --out $(COEFFICIENTS)

# The committed coefficients must be the ones that the fit writes now
check-fit: $(VENV)/ready
	$(LAZSLOPE) fit --out build/tc/sg13g2.toml
	@diff -u $(COEFFICIENTS) build/tc/sg13g2.toml > build/tc/changes.diff || \
	  { head -n 40 build/tc/changes.diff; echo "check-fit: $(COEFFICIENTS) differs from the fit; run make fit"; exit 1; }
	@echo "check-fit: $(COEFFICIENTS) is what the fit writes"

# Tables and plots of doc/device_data.rst, from the committed coefficients
fit-report: $(VENV)/ready
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[doc]'
	$(LAZSLOPE) fit-report --coefficients $(COEFFICIENTS) --out doc/device_data

tables: build/tables/done

# Size the Widlar-peaking sensor again and rewrite its committed design; make cells then rewrites its netlists
size: $(VENV)/ready $(LIBRARY)
	$(LAZSLOPE) size widlar_peaking --out $(DESIGN)

# A fresh sizing for sign-off, which [[rebuilt]] compares with the committed design. It builds the tables of its
# search space that make tables leaves out.
build/designs/widlar_peaking.toml: $(SIZING_SOURCES) $(COEFFICIENTS) $(VENV)/ready $(LIBRARY)
	$(LAZSLOPE) size widlar_peaking --out $@ --folder build/sizing

fresh-design: build/designs/widlar_peaking.toml

library: $(LIBRARY)

$(LIBRARY): lazslope/method/interpolate.c
	mkdir -p $(@D)
	$(CC) $(CFLAGS) -o $@ $< -lm

# Tables of every design, and of the test cases that the loop predictor's tests read
TABLE_DESIGNS := $(wildcard designs/*.toml) tests/cases/method/provisional_widlar_peaking.toml \
	tests/cases/method/wilson_widlar.toml tests/cases/schematic/widlar_peaking.toml tests/cases/method/two_diode.toml

build/tables/done: $(TABLE_DESIGNS) $(FIT_SOURCES) $(VENV)/ready
	$(LAZSLOPE) tables --out build/tables $(TABLE_DESIGNS:%=--design %)
	touch $@

signoff: netlists benches layouts fresh-design
	@set -o pipefail; status=0; \
	for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml | tee build/$$config.signoff.txt || status=1; \
	done; \
	echo; \
	for config in $(CONFIGS); do tail -n 1 build/$$config.signoff.txt; done; \
	exit $$status

# The loop predictor's tests read the device tables
test: $(VENV)/ready tables $(LIBRARY)
	$(BIN)/python -m pytest -q -rx

# The loop predictor against ngspice on one core, which takes several minutes
bench: $(VENV)/ready tables $(LIBRARY)
	$(LAZSLOPE) bench

clean:
	rm -rf build
