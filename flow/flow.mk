# ROUTED SEQUENCER
# ORFS through routing into build/flow, then the routed block as kit cells.
# The flow bench only times and checks these results.
FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/wake_sequencer/base
FLOW_GDS     := $(FLOW_RESULTS)/6_final.gds
FLOW_CDL     := $(FLOW_WORK)/wake_sequencer.cdl
FLOW_INPUTS  := rtl/wake_sequencer.sv $(filter-out flow/write_cdl.tcl,$(wildcard flow/*.mk flow/*.sdc flow/*.tcl))
KIT_SPICE    ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: flow

flow: $(FLOW_CDL)

# Every run starts clean, because ORFS does not rebuild on a changed config or SDC.
# Yosys's abc hangs under a long TMPDIR, and the GUI's image step wants a runtime
# folder. The parent's make flags are kept away from ORFS's own make.
$(FLOW_GDS): $(FLOW_INPUTS)
	@test -n "$(FLOW_HOME)" -a -n "$(PDK_ROOT)" || { echo "flow: FLOW_HOME and PDK_ROOT must be set" >&2; exit 1; }
	rm -rf $(FLOW_WORK)
	mkdir -p -m 700 $(FLOW_WORK)/runtime
	cd $(FLOW_WORK) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp WORK_HOME=$(CURDIR)/$(FLOW_WORK) \
		DESIGN_CONFIG=$(CURDIR)/flow/config.mk XDG_RUNTIME_DIR=$(CURDIR)/$(FLOW_WORK)/runtime \
		make -f $(FLOW_HOME)/Makefile NUM_CORES=2 finish >orfs.log 2>&1 \
		|| { tail -40 orfs.log >&2; echo "flow: ORFS failed, see $(FLOW_WORK)/orfs.log" >&2; exit 1; }
	@test -s $@ || { echo "flow: ORFS wrote no $@" >&2; exit 1; }

$(FLOW_CDL): $(FLOW_GDS) flow/write_cdl.tcl
	env FINAL_ODB=$(FLOW_RESULTS)/6_final.odb KIT_SPICE=$(KIT_SPICE) CDL_FILE=$@.tmp \
		openroad -no_init -no_splash -exit flow/write_cdl.tcl >$(FLOW_WORK)/write_cdl.log 2>&1 \
		|| { cat $(FLOW_WORK)/write_cdl.log >&2; exit 1; }
	mv $@.tmp $@
