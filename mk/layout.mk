# LAYOUT
# Each drawn block has one Magic script, layout/CELL.tcl, which writes
# build/layout/CELL.gds from the kit's device generators.
LAYOUT_CELLS := cinola_core cinola_bias cinola_det
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -20 build/layout/$*.log; exit 1; }
	@! grep -q '^Error' build/layout/$*.log || { grep '^Error' build/layout/$*.log; rm -f $@; exit 1; }

# MERGED EXTRACTION
# The whole-circuit benches take each drawn block extracted flat, capacitance
# only, with its parallel fingers merged into one device each.
.PHONY: merged plots

merged: $(LAYOUT_CELLS:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds build/cells/%.spice layout/merge.tcl
	@mkdir -p build/merged
	@rm -f $@
	cd build/merged && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/merge.tcl < /dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@! grep -q '^Error' build/merged/$*.log || { grep '^Error' build/merged/$*.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "merged: no subcircuit in $@"; tail -20 build/merged/$*.log; exit 1; }

# LAYOUT PICTURES
plots: $(LAYOUT_CELLS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $*
