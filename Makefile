CELLS := $(shell sed -e '/^\#/d' -e '/^ *$$/d' cells/library | cut -d ' ' -f 1)
LAYOUTS := $(CELLS:%=build/mag/%.mag)
FILTERS := lpf9n hpf11n
SIZING := $(FILTERS:%=build/sizing/%.json)
QUANTISED := $(FILTERS:%=build/sizing/%.quantised.json)
SIZING_SOURCES := sizing/size sizing/quantise $(wildcard sizing/*.tcl)

# one thread for numpy's BLAS in the checker, as every other run here has
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

# the section that is drawn, held equal to blocks/tables/n2d5_form_a.json by the sign-off
SECTION_TABLE := build/sizing/n2d5_form_a.json

# the arrays of the section's two charge groups, drawn from the committed table
ARRAY_TABLE := blocks/tables/n2d5_form_a.json
ARRAY_CELLS := $(foreach cell,mim_unit mim_dummy_top guard_ring_half guard_ring_corner,build/mag/$(cell).mag)
ARRAYS := array_g1 array_g2

.PHONY: all layouts arrays blocks crossings check-arrays array-wiring figures sizing check-sizing test signoff pair-sigma switch-op mirror-step bias-op clean

all: layouts arrays blocks sizing

layouts: $(LAYOUTS)

# static rules, so that an array's layout never goes to cells/draw; make 4.3 and later take the
# general rule for array_g1.mag when the array rule's library cells are not built yet
$(LAYOUTS): build/mag/%.mag: cells/library $(wildcard cells/*.tcl) cells/draw
	cells/draw $* build/mag

arrays: $(ARRAYS:%=build/mag/%.mag) $(ARRAYS:%=build/tiler/%.spice)

$(ARRAYS:%=build/mag/%.mag): build/mag/array_g%.mag: $(ARRAY_TABLE) $(ARRAY_CELLS) tiler/array.tcl tiler/draw.tcl tiler/paint.tcl tiler/place tiler/tile
	tiler/tile $< $* array_g$* build/mag

build/tiler/array_g%.spice: $(ARRAY_TABLE) tiler/netlist
	@mkdir -p build/tiler
	tclsh tiler/netlist $< $* array_g$* $@

# dummy ring, guard ring and centroids of every array, read from its GDS
check-arrays: arrays
	@if [ -z "$(PYTHON_EXE)" ]; then echo "check-arrays: PYTHON_EXE is not set; it must name a python with the klayout module"; exit 1; fi
	$(PYTHON_EXE) tiler/structure.py $(ARRAYS:%=build/mag/%.gds)

# port-to-port wiring capacitance of both arrays from Magic's extraction, for doc/tiles.rst
array-wiring: arrays
	signoff extract signoff/tiles.toml $(ARRAYS)
	for array in $(ARRAYS); do tclsh tiler/wiring.tcl build/extracted/$$array.spice || exit 1; done

# pictures of every cell and both arrays for doc/tiles.rst, committed with the script that renders them
figures: layouts arrays
	$(PYTHON_EXE) doc/render_cells.py build/mag doc/figures
	$(PYTHON_EXE) doc/render_cells.py build/mag doc/figures $(ARRAYS)

# bias generator: its parts from its own table, then the block from its script
BIAS_TABLE := blocks/bias.library
BIAS_PARTS := $(shell sed -e '/^\#/d' -e '/^ *$$/d' $(BIAS_TABLE) | cut -d ' ' -f 1)
BIAS_CELLS := $(foreach cell,poly_resistor_bias mim_unit guard_ring_half guard_ring_corner,build/mag/$(cell).mag)

blocks: build/mag/bias.mag build/mag/bias.gds

$(BIAS_PARTS:%=build/mag/%.mag): build/mag/%.mag: $(BIAS_TABLE) $(wildcard cells/*.tcl) cells/draw
	cells/draw --table $(BIAS_TABLE) $* build/mag

build/mag/bias.mag build/mag/bias.gds &: $(BIAS_PARTS:%=build/mag/%.mag) $(BIAS_CELLS) blocks/bias.tcl blocks/draw.tcl blocks/draw
	blocks/draw bias build/mag

sizing: $(SIZING) $(QUANTISED) $(SECTION_TABLE)

build/sizing/%.json: tests/fixtures/%.filter $(SIZING_SOURCES)
	sizing/size $< build/sizing

build/sizing/%.quantised.json: build/sizing/%.json cells/library $(SIZING_SOURCES)
	sizing/quantise $< build/sizing

$(SECTION_TABLE): build/sizing/lpf9n.json cells/library $(SIZING_SOURCES)
	sizing/quantise --section A:N2/D5 $< $@ > build/sizing/n2d5_form_a.report

# every result is checked, so that one failure does not hide the next; the quantisation is
# built here, after the sizing, because a wrong sizing can leave no N2/D5 section to quantise
check-sizing: $(SIZING)
	@status=0; $(MAKE) --no-print-directory $(QUANTISED) $(SECTION_TABLE) || status=1; \
	for filter in $(FILTERS); do \
	    table=; if [ $$filter = lpf9n ]; then table="--table $(SECTION_TABLE)"; fi; \
	    python3 checker/check_sizing.py tests/fixtures/$$filter.filter build/sizing/$$filter.json \
	        --quantised build/sizing/$$filter.quantised.json $$table || status=1; \
	done; exit $$status

test:
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	python3 -m pytest -q -p no:cacheprovider checker tests/test_structure.py || status=1; \
	exit $$status

signoff: layouts arrays blocks
	signoff run signoff/tiles.toml
	signoff run signoff/biquad.toml

# the bias bench at the three corners and every crossing of signoff/crossings.toml, outside CI
CROSSINGS := tt ss_cold ff_hot $(shell awk '/^\[\[corner\]\]/ {corner = 1; next} corner && $$1 == "name" {gsub(/"/, "", $$3); print $$3; corner = 0}' signoff/crossings.toml)

crossings: blocks
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	    echo "bias at $$corner"; \
	    signoff sim signoff/crossings.toml bias --corner $$corner > build/crossings/$$corner.sim 2>&1 || \
	        { tail -5 build/crossings/$$corner.sim; exit 1; }; \
	    cp build/signoff/biquad-crossings.sim.bias/spec/bias/$$corner/run.log build/crossings/$$corner.log || exit 1; \
	done
	tclsh benches/spread.tcl $(CROSSINGS:%=build/crossings/%.log)
	@for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings.toml bias_startup --corner $$corner > build/crossings/startup_$$corner.sim 2>&1 || \
	        { tail -5 build/crossings/startup_$$corner.sim; exit 1; }; \
	    grep -o "^bias_startup $$corner: settle_us=[0-9.e+-]*" build/crossings/startup_$$corner.sim || \
	        { echo "crossings: no start-up time at $$corner"; exit 1; }; \
	done

# the pair bench's mismatch samples of the last sign-off run against the figure of the gate area
pair-sigma:
	tclsh benches/offset_sigma.tcl build/signoff/tiles/spec/pair

# runs benches/NAME.sp with the PDK's tt models and its prerequisites in build/NAME
define tt_deck
	@test -n "$(PDK_ROOT)" || { echo "$@: PDK_ROOT is not set" >&2; exit 2; }
	mkdir -p build/$(1)
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/$(1)/models.spice
	cp $^ build/$(1)/
	cd build/$(1) && ngspice -b $(1).sp > $(1).log 2>&1
endef

# operating point of the switch pair at vdd/2, tt, for the hand check in doc/tiles.rst
switch-op: benches/switch_op.sp cells/switch_pair.spice
	$(call tt_deck,switch_op)
	grep -E '^(ron_mid_kohm|@m)' build/switch_op/switch_op.log

# the bias schematic at tt, for the start-up currents in doc/bias.rst
BIAS_SCHEMATICS := blocks/bias.spice $(BIAS_PARTS:%=blocks/%.spice) cells/poly_resistor_bias.spice cells/mim_unit.spice

bias-op: benches/bias_op.sp $(BIAS_SCHEMATICS)
	$(call tt_deck,bias_op)
	grep -E '^(diode_a|kick_a|hold_a|iop1_ua|kick_v|p_minus_x_v) ' build/bias_op/bias_op.log

# one finger of the nfet mirror stepped from its vgs to vdd/2 at tt, the second simulation in doc/tiles.rst
mirror-step: benches/mirror_step.sp
	$(call tt_deck,mirror_step)
	grep -E '^(step_pct|gds_per_id_low|gds_per_id_high|id_ua) ' build/mirror_step/mirror_step.log

clean:
	rm -rf build
