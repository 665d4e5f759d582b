CONFIG := signoff/azutune.toml
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
DRAWN := $(filter-out extract,$(notdir $(basename $(wildcard layout/*.tcl))))

.PHONY: all rtl layout pex pictures datasheet lock codes trip kick crossings tolerances test own-tests signoff clean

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

# DATASHEET
# Table and curves of doc/datasheet.md from a whole signoff run of the configuration, outside CI.
datasheet:
	@command -v gnuplot >/dev/null || apt-get install -y gnuplot-nox >/dev/null || \
		{ echo "gnuplot is missing and could not be installed, so the curves cannot be drawn"; exit 1; }
	tclsh doc/datasheet.tcl build/signoff/azutune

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

# CROSSINGS
# The shortest bench of each block at the crossings of the specification's ranges, outside CI. The
# figures land in build/crossings, one log a corner and bench.
CROSSINGS := fast_hot_low slow_passives_low fast_passives_high fast_rail_low slow_rail_high
CROSSING_BENCHES := codes kick

crossings: rtl layout pex
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/azutune_crossings.toml $$bench --corner $$corner \
			> build/crossings/$$bench.$$corner.log 2>&1 || echo "$$bench at $$corner: a row missed or the run failed, see build/crossings/$$bench.$$corner.log"; \
	done; done
	grep -h '^row' build/crossings/*.log

# TOLERANCES
# The lock bench at tt and 2.3 V, once with the configuration's tolerances and once with ngspice's
# defaults, outside CI.
tolerances: rtl layout pex
	signoff sim $(CONFIG) lock --corner tt --at vdd=2.3
	tclsh benches/tolerances.tcl build/signoff/azutune.sim.lock tt_vdd_2.3

test: own-tests signoff

own-tests:
	tclsh tests/run.tcl
	tclsh tests/model.tcl

# Each drawn block is signed off alone (DRC, LVS, its own row, the layout fault) before the whole
# circuit runs on the extracted blocks.
signoff: rtl layout pex
	signoff run signoff/class_e_stage.toml
	signoff run signoff/tuning_array.toml
	signoff run $(CONFIG)

clean:
	rm -rf build

# Model and logic targets
-include mk/*.mk
