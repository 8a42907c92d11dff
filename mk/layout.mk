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

# The front end's extractions with each transistor's fingers as one device, for the macro's
# runs; each cell's own configuration keeps signoff's extraction
MERGED_CELLS := bias_core bias_dist pnp_pair
MERGED := $(MERGED_CELLS:%=build/extracted/%_merged.spice)
layout: $(MERGED)

build/extracted/%_merged.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml scripts/merge_fingers.py
	signoff extract signoff/$*.toml $* > build/layout/$*_extract.log 2>&1 || { tail -20 build/layout/$*_extract.log; exit 1; }
	python3 scripts/merge_fingers.py build/extracted/$*.spice $@
