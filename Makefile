PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

TABLES := build/gmid/tables.stamp
TABLE_SOURCES := lincds/__main__.py lincds/tables.py lincds/gmid.py lincds/spice.py lincds/plots.py \
	lincds/pdk/__init__.py lincds/pdk/sky130.py
SIZES := build/sizes/ia.sizes.toml
SIZES_TCL := build/sizes/ia.sizes.tcl
LINCDS := $(wildcard lincds/*.py lincds/*/*.py)
SIZES_SOURCES := design/ia.toml signoff/ia.limits.toml signoff/ia_pvt.limits.toml $(LINCDS)

.PHONY: all tables tables-check sizes netlist layout lef signoff test check clean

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

$(SIZES) $(SIZES_TCL) &: $(TABLES) $(SIZES_SOURCES)
	$(PYTHON) -m lincds size ia --design design/ia.toml --tables build/gmid --outdir build/sizes
	cat build/sizes/ia.sizing.md

# netlists
include mk/xschem.mk

# layout: unit devices and guard rings from Magic, placed and wired with klayout.db
layout: build/gds/ota.gds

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

build/gds/ota.gds: build/layout/rings.stamp
	$(PYTHON) -m lincds layout $(SIZES) build/layout/devices build/layout/rings $@

# views
lef: build/lef/ota.lef

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	mkdir -p $(dir $@)
	LINCDS_GDS=$< LINCDS_CELL=$* LINCDS_LEF=$@ $(MAGIC) layout/lef.tcl < /dev/null > build/lef/$*.log 2>&1
	test -s $@

# sign-off
signoff: all
	signoff run signoff/ia.toml

test: $(TABLES)
	$(PYTHON) -m pytest -q -rx tests

check: test tables-check signoff

clean:
	rm -rf build
