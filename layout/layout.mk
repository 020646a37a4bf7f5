# Sense column layout, included by the project Makefile

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: $(BUILD)/layout/sense_column.gds

# Magic exits 0 even when it could not read its technology, so the rule checks for the GDS
$(BUILD)/layout/sense_column.gds: layout/sense_column.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sense_column.tcl
	@test -s $@ || { echo "layout: magic wrote no $@"; exit 1; }

layout-png: $(BUILD)/layout/sense_column.gds
	$(LAYOUT_PYTHON) layout/layout_png.py $< sense_column doc/layout.png 800
