# LAYOUT
# Each drawn block has one Magic script, layout/CELL.tcl, which writes
# build/layout/CELL.gds from the kit's device generators.
LAYOUT_CELLS := cinola_core cinola_bias cinola_det
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; tail -20 build/layout/$*.log; exit 1; }
