# Level-shifter core layout

LAYOUT_GDS   := build/layout/ls_core.gds
LAYOUT_WELL  := build/layout/ls_core_well.sp
LAYOUT_SPICE := build/layout/ls_core.spice
LAYOUT_PNG   := doc/ls_core_layout.png
LAYOUT_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

# Draw the core in Magic from the kit's generators
# The script also writes the deep n-well's area and perimeter for the benches.
layout: $(LAYOUT_GDS) $(LAYOUT_WELL) $(LAYOUT_SPICE)

$(LAYOUT_GDS) $(LAYOUT_WELL) &: layout/ls_core.tcl mk/layout.mk
	@mkdir -p $(@D)
	@rm -f $(LAYOUT_GDS) $(LAYOUT_WELL)
	$(LAYOUT_MAGIC) layout/ls_core.tcl < /dev/null
	@test -s $(LAYOUT_GDS) && test -s $(LAYOUT_WELL) || { echo "layout: Magic did not finish the layout"; exit 1; }

# Extract the drawn core for simulation, one device a transistor
$(LAYOUT_SPICE): $(LAYOUT_GDS) layout/extract.tcl
	@rm -f $@
	$(LAYOUT_MAGIC) layout/extract.tcl < /dev/null
	@test -s $@ || { echo "layout: Magic did not write $@"; exit 1; }

# Plot the drawn core for the documentation
layout-png: $(LAYOUT_GDS) layout/plot.rb
	klayout -zz -rd input=$(LAYOUT_GDS) -rd output=$(LAYOUT_PNG) \
	    -rd layers=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/plot.rb
	@test -s $(LAYOUT_PNG) || { echo "layout-png: KLayout wrote no $(LAYOUT_PNG)"; exit 1; }
