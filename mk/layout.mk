# mk/layout.mk: the drawn power stage (layout/pa_core.tcl: Magic with the
# kit's device generators) and its picture for the datasheet.
# Included by the top Makefile; paths are from the project root.
#   make layout       build/layout/pa_core.gds (and the cells' .mag files)
#   make layout-png   docs/img/pa_core_layout.png, from that GDS (KLayout)

MAGIC      ?= magic
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_DIR ?= build/layout

.PHONY: layout layout-png

layout: $(LAYOUT_DIR)/pa_core.gds

# The script prints the size, the source-path resistances, the ratio error
# they give, the vcas and gate wiring resistances and Magic's DRC count; it
# exits non-zero on a Magic DRC error, or where spice/pa_top.spice's wiring
# estimates are not the drawing's.
$(LAYOUT_DIR)/pa_core.gds: layout/pa_core.tcl layout/pa_core_checks.tcl layout/sheet_drop.tcl layout/wire_tree.tcl \
                           spice/pa_top.spice
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pa_core.tcl
	test -s $@

layout-png: docs/img/pa_core_layout.png

docs/img/pa_core_layout.png: $(LAYOUT_DIR)/pa_core.gds layout/plot_layout.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/plot_layout.py $< $@
