# LAYOUT OF THE ANALOG CELLS
MAGIC         ?= magic
MAGIC_RC      ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY    ?= $(or $(PYTHON_EXE),python3)
LAYOUT_BUILD  := build/layout
LAYOUT_CELLS  := ladder_core tail_mirror park_switches level_shifter
LAYOUT_GDS    := $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)

.PHONY: layout layout-png FORCE $(LAYOUT_CELLS:%=layout-%)

layout: $(LAYOUT_GDS)

$(LAYOUT_CELLS:%=layout-%): layout-%: $(LAYOUT_BUILD)/%.gds

# Every cell is drawn again on each call, because a planted fault may patch a script in a copy
# whose file times say nothing. Magic keeps going after a Tcl error, so the GDS is removed first
# and its absence fails the run.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl layout/common.tcl FORCE
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > $(LAYOUT_BUILD)/$*.log 2>&1
	@test -s $@ || { echo "layout: no $@, see $(LAYOUT_BUILD)/$*.log" >&2; exit 1; }
	@grep '^$*:' $(LAYOUT_BUILD)/$*.log

layout-png: $(LAYOUT_GDS)
	@for cell in $(LAYOUT_CELLS); do \
		$(KLAYOUT_PY) layout/layout_png.py $(LAYOUT_BUILD)/$$cell.gds doc/$${cell}_layout.png || exit 1; done
