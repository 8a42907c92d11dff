# Drawn leaf cells of the first integrator

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout
layout: $(LAYOUTS)

# Draw one cell in batch Magic; the script writes build/layout/CELL.gds
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "no $@ written, see build/layout/$*.log"; exit 1; }
