CELLS := pair_abba pair_cross mirror_1to2 mirror_2to3 ring_nmos ring_pmos

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON ?= python3
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz
XSCHEM := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard bostart/*.py bostart/primitives/*.py)

.PHONY: all setup gds netlists signoff test ring clean

all: gds netlists

gds: $(GDS)

netlists: $(NETLISTS)

# The kit's PCell library writes and deletes fixed names under TMPDIR while it loads, so two
# KLayout runs sharing one TMPDIR can break each other: each build gets its own.
build/gds/%.gds: bostart/cells/%.py $(SOURCES)
	@mkdir -p $(@D) build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -r bostart/build.py -rd cell=$* -rd out=$@

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../$(@D) -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

ring: gds
	$(PYTHON) -m bostart.checks.ring $(GDS)

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p $(@D) $(HOME)/.xschem
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

signoff: build/.setup gds netlists ring
	signoff run signoff/ota.toml

test: build/.setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
