CELLS := mim_unit mim_dummy switch_pair
LAYOUTS := $(CELLS:%=build/mag/%.mag)

.PHONY: all layouts test signoff clean

all: layouts

layouts: $(LAYOUTS)

build/mag/%.mag: cells/%.tcl cells/lib.tcl cells/draw.tcl cells/draw
	cells/draw $< build/mag

test:
	tclsh tests/all.tcl

signoff: layouts
	signoff run signoff/tiles.toml

clean:
	rm -rf build
