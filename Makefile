PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

TABLES := build/gmid/tables.stamp
TABLE_SOURCES := lincds/__main__.py lincds/tables.py lincds/gmid.py lincds/spice.py lincds/plots.py \
	lincds/pdk/__init__.py lincds/pdk/sky130.py
SIZES := build/sizes/ia.sizes.toml
SIZES_TCL := build/sizes/ia.sizes.tcl
PREDICTIONS := build/sizes/ia.predictions.csv
WELLS_TCL := build/layout/bootstrap_switch.wells.tcl
LINCDS := $(wildcard lincds/*.py lincds/*/*.py)
# the sizing imports nothing from lincds/layout, so a layout change does not resize
SIZING_CODE := $(wildcard lincds/*.py lincds/pdk/*.py)
SIZES_SOURCES := design/ia.toml signoff/ia.limits.toml signoff/ia_pvt.limits.toml $(SIZING_CODE)

.PHONY: all tables tables-check sizes bench-sizes netlist layout lef signoff predictions offset-bound test check clean

all: tables sizes netlist layout lef

# gm/ID tables, rebuilt whole whenever their code changes
tables: $(TABLES)

$(TABLES): $(TABLE_SOURCES)
	rm -f $@
	$(PYTHON) -m lincds tables build/gmid
	touch $@

tables-check: $(TABLES)
	$(PYTHON) -m lincds tables-check build/gmid build/gmid/check

# sizes, from the design file and the tables; design/ia.sizes.toml is the committed record
sizes: $(SIZES) $(SIZES_TCL)

$(SIZES) $(SIZES_TCL) $(PREDICTIONS) &: $(TABLES) $(SIZES_SOURCES)
	$(PYTHON) -m lincds size ia --design design/ia.toml --tables build/gmid --outdir build/sizes
	cat build/sizes/ia.sizing.md

# One sizing run timed from start to end, into a folder of its own. This is a benchmark,
# which make check leaves out. It reads the tables as they are and never builds them, so
# that a change to the table code is not timed as a rebuild, and it fails without them.
BENCH_SIZES := build/bench/sizes

bench-sizes:
	rm -rf $(BENCH_SIZES)
	@start=$$(date +%s%N); \
	$(PYTHON) -m lincds size ia --design design/ia.toml --tables build/gmid --outdir $(BENCH_SIZES) && \
	echo "$$start $$(date +%s%N)" | awk '{ printf "bench-sizes: %.1f s from start to end\n", ($$2 - $$1) / 1e9 }'

# netlists
include mk/xschem.mk

# layout: unit devices and guard rings from Magic, placed and wired with klayout.db.
# One Magic run draws the unit devices of every cell, and one more their rings.
CELLS := ota bias_core bias_startup bias bootstrap_switch
PLACED := ota bias_core bias_startup bootstrap_switch

layout: $(CELLS:%=build/gds/%.gds)

build/layout/devices.stamp: $(SIZES) $(LINCDS)
	rm -rf build/layout/devices && mkdir -p build/layout/devices
	$(PYTHON) -m lincds layout-devices $< build/layout/devices.tcl build/layout/devices
	$(MAGIC) build/layout/devices.tcl < /dev/null > build/layout/devices.log 2>&1
	touch $@

build/layout/rings.stamp: build/layout/devices.stamp
	rm -rf build/layout/rings && mkdir -p build/layout/rings
	$(PYTHON) -m lincds layout-rings $(SIZES) build/layout/devices build/layout/rings.tcl build/layout/rings
	$(MAGIC) build/layout/rings.tcl < /dev/null > build/layout/rings.log 2>&1
	touch $@

$(PLACED:%=build/gds/%.gds): build/gds/%.gds: build/layout/rings.stamp
	$(PYTHON) -m lincds layout $(SIZES) build/layout/devices build/layout/rings $@ --cell $*

build/gds/bias.gds: build/gds/bias_core.gds build/gds/bias_startup.gds
	$(PYTHON) -m lincds layout-bias $^ $@

# the switch's well junctions, which extraction leaves out, for its bench
$(WELLS_TCL): build/gds/bootstrap_switch.gds
	$(PYTHON) -m lincds wells $< $@

# views
lef: $(CELLS:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	mkdir -p $(dir $@)
	LINCDS_GDS=$< LINCDS_CELL=$* LINCDS_LEF=$@ $(MAGIC) layout/lef.tcl < /dev/null > build/lef/$*.log 2>&1
	test -s $@

# sign-off
signoff: all
	signoff run signoff/ia.toml

# The tool against the OTA bench of the sign-off run just made: both read its rows on the
# extracted netlist (build/signoff/ia/spec/values.csv) and refuse a run of other sizes.
predictions: $(PREDICTIONS)
	$(PYTHON) -m lincds check ia

offset-bound: $(SIZES)
	$(PYTHON) -m lincds offset-bound ia

# The tests run on TEST_WORKERS processes, each module on one of them, so that a
# module's fixtures are built once.
TEST_WORKERS ?= 2

test: $(TABLES)
	$(PYTHON) -m pytest -q -rx -n $(TEST_WORKERS) --dist loadfile tests

check: test tables-check signoff predictions offset-bound

clean:
	rm -rf build
