CELLS := mim_unit mim_dummy switch_pair
LAYOUTS := $(CELLS:%=build/mag/%.mag)

.PHONY: all layouts test signoff switch-op clean

all: layouts

layouts: $(LAYOUTS)

build/mag/%.mag: cells/%.tcl cells/lib.tcl cells/draw.tcl cells/draw
	cells/draw $< build/mag

test:
	tclsh tests/all.tcl

signoff: layouts
	signoff run signoff/tiles.toml

# operating point of the switch pair at vdd/2, tt, for the hand check in doc/tiles.rst
switch-op: benches/switch_op.sp cells/switch_pair.spice
	@test -n "$(PDK_ROOT)" || { echo "switch-op: PDK_ROOT is not set" >&2; exit 2; }
	mkdir -p build/switch_op
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/switch_op/models.spice
	cp benches/switch_op.sp cells/switch_pair.spice build/switch_op/
	cd build/switch_op && ngspice -b switch_op.sp > switch_op.log 2>&1
	grep -E '^(ron_mid_kohm|@m)' build/switch_op/switch_op.log

clean:
	rm -rf build
