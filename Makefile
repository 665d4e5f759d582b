CONFIG := signoff/azutune.toml
CORNER ?= tt

.PHONY: all rtl lock codes trip kick test own-tests signoff clean

all: rtl

rtl: build/power_control.vvp

build/power_control.vvp: rtl/power_control.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

lock: rtl
	signoff sim $(CONFIG) lock --corner $(CORNER)

codes: rtl
	signoff sim $(CONFIG) codes --corner $(CORNER)

trip: rtl
	signoff sim $(CONFIG) trip --corner $(CORNER)

kick: rtl
	signoff sim $(CONFIG) kick --corner $(CORNER)

test: own-tests signoff

own-tests:
	tclsh tests/run.tcl

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
