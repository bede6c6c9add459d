# LAYOUT OF THE FILTER CORE
MAGIC         ?= magic
MAGIC_RC      ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY    ?= $(or $(PYTHON_EXE),python3)
LAYOUT_BUILD  := build/layout
LAYOUT_GDS    := $(LAYOUT_BUILD)/ladder_core.gds
LAYOUT_LOG    := $(LAYOUT_BUILD)/ladder_core.log
LAYOUT_PNG    := doc/ladder_core_layout.png

.PHONY: layout layout-png

# Magic keeps going after a Tcl error, so the GDS is removed first and its absence fails the run.
layout:
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $(LAYOUT_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/ladder_core.tcl < /dev/null > $(LAYOUT_LOG) 2>&1
	@test -s $(LAYOUT_GDS) || { echo "layout: no $(LAYOUT_GDS), see $(LAYOUT_LOG)" >&2; exit 1; }
	@grep '^ladder_core:' $(LAYOUT_LOG)

layout-png: layout
	$(KLAYOUT_PY) layout/ladder_core_png.py $(LAYOUT_GDS) $(LAYOUT_PNG)
