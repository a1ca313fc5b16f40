# Assora build
SHELL := /bin/bash
PDK_ROOT ?= $(shell echo $$PDK_ROOT)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := xschem --rcfile xschem/xschemrc -q -x -n -s --tcl 'set top_is_subckt 1; set lvs_netlist 1'

CELLS := $(basename $(notdir $(wildcard layout/cells/*.tcl)))
SAMPLES := $(basename $(notdir $(wildcard layout/cells/sample_*.tcl)))
SCHEMATICS := $(basename $(notdir $(wildcard xschem/*.sch)))
PRIMITIVES := $(wildcard layout/primitives/*.tcl) layout/build.tcl

.PHONY: all mag gds spice extracted test own-tests signoff speed analysis clean
all: mag gds spice

mag: $(CELLS:%=build/mag/%.mag)
gds: $(CELLS:%=build/gds/%.gds)
spice: $(SCHEMATICS:%=build/spice/%.spice)

# a cell script may source others, so every cell depends on every script
build/mag/%.mag: layout/cells/%.tcl $(PRIMITIVES) $(wildcard layout/cells/*.tcl)
	@mkdir -p build/mag build/log
	ASSORA_CELL=$* $(MAGIC) layout/build.tcl > build/log/$*.mag.log 2>&1 || (tail -20 build/log/$*.mag.log; exit 1)
	@test -f $@ || (echo "$@ was not written"; tail -20 build/log/$*.mag.log; exit 1)

build/gds/%.gds: build/mag/%.mag layout/gds.tcl
	@mkdir -p build/gds build/log
	ASSORA_CELL=$* $(MAGIC) layout/gds.tcl > build/log/$*.gds.log 2>&1 || (tail -20 build/log/$*.gds.log; exit 1)
	@test -f $@ || (echo "$@ was not written"; exit 1)

# a schematic netlists the schematics of its symbols too, so it depends on all of them
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/spice
	$(XSCHEM) -o build/spice $<
	@grep -q '^\.subckt $*' $@ || (echo "$@ has no .subckt $*"; exit 1)

# extracted sample netlists that the estimate bench compares with
extracted: mag spice
	@mkdir -p build/log
	signoff extract signoff/bandamp.toml $(SAMPLES) > build/log/extracted.log 2>&1 || (tail -20 build/log/extracted.log; exit 1)

test: all
	$(MAKE) extracted
	$(MAKE) -k own-tests signoff

own-tests:
	tclsh tests/all.tcl

signoff:
	@mkdir -p build/test
	signoff run signoff/bandamp.toml 2>&1 | tee build/test/signoff.txt; exit $${PIPESTATUS[0]}

# hand analysis of the gyrator core against ngspice
analysis: build/spice/gyrator.spice
	tclsh analysis/run.tcl

# pair generator against the kit's device generator, timed in one Magic run
speed:
	$(MAGIC) benches/speed.tcl 2>&1 | grep '^speed:'

clean:
	rm -rf build
