CELLS := pair_abba pair_cross mirror_1to2 mirror_2to3 ring_nmos ring_pmos chain rchain
# cells with a schematic and no layout yet
SCHEMATICS := ota_core ota bias

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON ?= python3
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz
XSCHEM := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

# design cells drawn from design/sizes.json
DESIGNS := bias

GDS := $(CELLS:%=build/gds/%.gds) $(DESIGNS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard bostart/*.py bostart/primitives/*.py)
TABLES := build/gmid/.built
TABLE_SOURCES := bostart/sizing/gmid.py bostart/sizing/spice.py bostart/sizing/corners.py signoff/ota.limits.toml

.PHONY: all setup gds netlists signoff test ring latchup widespace fingers gmid sizes study datasheet clean

all: gds netlists datasheet

gds: $(GDS)

netlists: $(NETLISTS) $(SCHEMATICS:%=build/netlist/%.spice)

# The kit's PCell library writes and deletes fixed names under TMPDIR while it loads, so two
# KLayout runs sharing one TMPDIR can break each other: each build gets its own.
build/gds/%.gds: bostart/cells/%.py $(SOURCES)
	@mkdir -p $(@D) build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -r bostart/build.py -rd cell=$* -rd out=$@

$(DESIGNS:%=build/gds/%.gds): design/sizes.json

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../$(@D) -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

.PHONY: schematic

# the wrapper takes the core in whole
build/netlist/ota.spice: xschem/ota_core.sch xschem/ota_core.sym xschem/ota.sym xschem/bias.sch xschem/bias.sym

# generated from design/sizes.json and committed
schematic: xschem/ota_core.sch xschem/bias.sch

xschem/ota_core.sch: design/sizes.json bostart/sizing/schematic.py
	$(PYTHON) -m bostart.sizing.schematic --sizes design/sizes.json --cell ota_core --out $@

xschem/bias.sch: design/sizes.json bostart/sizing/schematic.py
	$(PYTHON) -m bostart.sizing.schematic --sizes design/sizes.json --cell bias --out $@

ring: gds
	$(PYTHON) -m bostart.checks.ring $(GDS)

latchup: gds
	$(PYTHON) -m bostart.checks.latchup $(GDS)

widespace: gds
	$(PYTHON) -m bostart.checks.widespace $(GDS)

# rchain has no transistor, so nothing for fingers to count
fingers: gds netlists
	$(PYTHON) -m bostart.checks.fingers $(foreach cell,$(filter-out rchain,$(CELLS)) $(DESIGNS),build/gds/$(cell).gds build/netlist/$(cell).spice)

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p $(@D) $(HOME)/.xschem
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# gm/ID tables at every corner, then one table point against a direct run
gmid: build/.setup
	@rm -f $(TABLES)
	@$(MAKE) --no-print-directory $(TABLES)

$(TABLES): $(TABLE_SOURCES) | build/.setup
	$(PYTHON) -m bostart.sizing.gmid
	$(PYTHON) -m bostart.sizing.tables
	@touch $@

# sizes of ota_core and bias, committed
sizes:
	$(PYTHON) -m bostart.sizing.ota

design/sizes.json: bostart/sizing/ota.py bostart/sizing/bias.py
	$(PYTHON) -m bostart.sizing.ota

study: $(TABLES) build/netlist/ota_core.spice
	$(PYTHON) -m bostart.sizing.study

# every bench of cace/ota.yaml at tt on the schematic, through the plain runner
datasheet: build/.setup $(TABLES) build/netlist/ota.spice
	$(PYTHON) -m bostart.sim.runner all --corner tt

signoff: build/.setup $(TABLES) gds netlists ring fingers latchup widespace
	signoff run signoff/ota.toml

test: build/.setup $(TABLES) build/netlist/ota_core.spice build/netlist/ota.spice build/netlist/bias.spice
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
