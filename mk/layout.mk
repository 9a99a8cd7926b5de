# Drawn cells

LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(filter-out layout/extract.tcl,$(wildcard layout/*.tcl)))
LAYOUT_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

# Draw each cell in Magic from the kit's generators
layout: $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell).gds build/layout/$(cell).spice) build/layout/ls_core_well.sp

build/layout/%.gds: layout/%.tcl mk/layout.mk
	@mkdir -p $(@D)
	@rm -f $@
	$(LAYOUT_MAGIC) $< < /dev/null
	@test -s $@ || { echo "layout: Magic did not write $@"; exit 1; }

# The core's script also writes the deep n-well's area and perimeter for the benches
build/layout/ls_core_well.sp: build/layout/ls_core.gds
	@test -s $@ || { echo "layout: layout/ls_core.tcl did not write $@"; exit 1; }

# Extract a drawn cell for simulation, one device a transistor
build/layout/%.spice: build/layout/%.gds layout/extract.tcl
	@rm -f $@
	CELL=$* $(LAYOUT_MAGIC) layout/extract.tcl < /dev/null
	@test -s $@ || { echo "layout: Magic did not write $@"; exit 1; }

# Plot each drawn cell for the documentation
layout-png: $(foreach cell,$(LAYOUT_CELLS),doc/$(cell)_layout.png)

doc/%_layout.png: build/layout/%.gds layout/plot.rb
	klayout -zz -rd input=$< -rd output=$@ \
	    -rd layers=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/plot.rb
	@test -s $@ || { echo "layout-png: KLayout wrote no $@"; exit 1; }
