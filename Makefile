CELLS := mim_unit mim_dummy switch_pair
LAYOUTS := $(CELLS:%=build/mag/%.mag)
FILTERS := lpf9n hpf11n
SIZING := $(FILTERS:%=build/sizing/%.json)
SIZING_SOURCES := sizing/size $(wildcard sizing/*.tcl)

.PHONY: all layouts sizing check-sizing test signoff switch-op clean

all: layouts build/sizing/lpf9n.json

layouts: $(LAYOUTS)

build/mag/%.mag: cells/%.tcl cells/lib.tcl cells/draw.tcl cells/draw
	cells/draw $< build/mag

sizing: $(SIZING)

build/sizing/%.json: tests/fixtures/%.filter $(SIZING_SOURCES)
	sizing/size $< build/sizing

# every result is checked, so that one failure does not hide the next
check-sizing: $(SIZING)
	@status=0; for filter in $(FILTERS); do \
	    python3 checker/check_sizing.py tests/fixtures/$$filter.filter build/sizing/$$filter.json || status=1; \
	done; exit $$status

test:
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	python3 -m pytest -q -p no:cacheprovider checker || status=1; \
	exit $$status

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
