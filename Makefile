CONFIG := signoff/azutune.toml
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
DRAWN := $(filter-out extract,$(notdir $(basename $(wildcard layout/*.tcl))))

.PHONY: all rtl layout pex pictures lock codes trip kick test own-tests signoff clean

all: rtl layout pex

rtl: build/power_control.vvp

build/power_control.vvp: rtl/power_control.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# LAYOUT
# Each drawn block is one Magic script run in batch from build/gds, which writes BLOCK.gds there.
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

# Own extraction of each drawn block, fingers merged, which signoff simulates in place of its own
pex: $(DRAWN:%=build/pex/%.spice)

build/pex/%.spice: build/gds/%.gds layout/extract.tcl
	mkdir -p build/pex
	cd build/pex && BLOCK=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl </dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

pictures: layout
	$(PYTHON_EXE) layout/picture.py $(DRAWN:%=build/gds/%.gds)

lock: rtl layout pex
	signoff sim $(CONFIG) lock --corner $(CORNER)

codes: rtl layout pex
	signoff sim $(CONFIG) codes --corner $(CORNER)

trip: rtl layout pex
	signoff sim $(CONFIG) trip --corner $(CORNER)

kick: rtl layout pex
	signoff sim $(CONFIG) kick --corner $(CORNER)

test: own-tests signoff

own-tests:
	tclsh tests/run.tcl

signoff: rtl layout pex
	signoff run $(CONFIG)

clean:
	rm -rf build
