# SEQUENCER RTL
IVERILOG     ?= iverilog
VVP          ?= vvp
NGSPICE_LIB  ?= /usr/local/lib/ngspice
RTL_BUILD    := build/rtl
RTL_SOURCES  := rtl/wake_sequencer.sv
RTL_BENCH    := rtl/wake_sequencer_tb.sv
RTL_COSIM    := rtl/wake_sequencer_cosim.sv
RTL_BENCH_VVP := $(RTL_BUILD)/wake_sequencer_tb.vvp
RTL_BENCH_LOG := $(RTL_BUILD)/wake_sequencer_tb.log
RTL_COSIM_VVP := $(RTL_BUILD)/wake_sequencer_cosim.vvp

# KIT CELL MODELS
# The RTL instantiates the kit's clock gate, so every run compiles the kit's own models.
SKY130_VERILOG ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS     := $(SKY130_VERILOG)/primitives.v $(SKY130_VERILOG)/sky130_fd_sc_hd.v
RTL_DEFINES    := -DFUNCTIONAL -DUNIT_DELAY=

.PHONY: rtl-bench cosim rtl-tools cosim-tools

rtl-tools:
	@command -v $(IVERILOG) >/dev/null || { echo "rtl: $(IVERILOG) not found" >&2; exit 1; }
	@command -v $(VVP) >/dev/null || { echo "rtl: $(VVP) not found" >&2; exit 1; }

cosim-tools: rtl-tools
	@test -f $(NGSPICE_LIB)/ivlng.vpi || { echo "cosim: $(NGSPICE_LIB)/ivlng.vpi not found" >&2; exit 1; }
	@test -f $(NGSPICE_LIB)/ivlng.so || { echo "cosim: $(NGSPICE_LIB)/ivlng.so not found" >&2; exit 1; }

$(RTL_BUILD):
	@mkdir -p $@

$(RTL_BENCH_VVP): $(RTL_BENCH) $(RTL_SOURCES) | rtl-tools $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall $(RTL_DEFINES) -s wake_sequencer_tb -o $@ $(RTL_BENCH) $(RTL_SOURCES) $(KIT_MODELS)

# The bench exits 0 with any count, so a planted fault shows as a figure.
# Only a missing tool, a failed compile or a missing count line fails here.
rtl-bench: $(RTL_BENCH_VVP)
	@$(VVP) -n $(RTL_BENCH_VVP) >$(RTL_BENCH_LOG) 2>&1; status=$$?; \
	cat $(RTL_BENCH_LOG); \
	if [ $$status -ne 0 ]; then echo "rtl-bench: vvp exited with $$status" >&2; exit 1; fi; \
	if [ "$$(grep -cE '^failures = [0-9]+$$' $(RTL_BENCH_LOG))" -ne 1 ]; then \
		echo "rtl-bench: no single 'failures = N' line in $(RTL_BENCH_LOG)" >&2; exit 1; fi

# d_cosim loads the first root module it finds, so the wrapper is named as the only root.
$(RTL_COSIM_VVP): $(RTL_COSIM) $(RTL_SOURCES) | cosim-tools $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall $(RTL_DEFINES) -s wake_sequencer_cosim -o $@ $(RTL_COSIM) $(RTL_SOURCES) $(KIT_MODELS)

cosim: $(RTL_COSIM_VVP)

# GATE-LEVEL RUN
# The same bench on the routed netlist that make flow writes, with the kit's
# models in unit delay. Only the flops carry the unit delay, so outputs settle
# within a few ns.
GATE_NETLIST   ?= build/flow/results/sky130hd/wake_sequencer/base/6_final.v
GATE_LATENCY   ?= 3
GATE_DEFINES   := -DFUNCTIONAL -DUNIT_DELAY=\#1
GATE_BENCH_VVP := $(RTL_BUILD)/wake_sequencer_gate.vvp
GATE_BENCH_LOG := $(RTL_BUILD)/wake_sequencer_gate.log

.PHONY: gate-bench

# Compiled on every run, so that a new GATE_NETLIST or GATE_LATENCY always counts.
gate-bench: $(RTL_BENCH) $(GATE_NETLIST) | rtl-tools $(RTL_BUILD)
	$(IVERILOG) -g2012 $(GATE_DEFINES) -P wake_sequencer_tb.OUTPUT_LATENCY=$(GATE_LATENCY) \
		-s wake_sequencer_tb -o $(GATE_BENCH_VVP) $(RTL_BENCH) $(GATE_NETLIST) $(KIT_MODELS)
	@$(VVP) -n $(GATE_BENCH_VVP) >$(GATE_BENCH_LOG) 2>&1; status=$$?; \
	cat $(GATE_BENCH_LOG); \
	if [ $$status -ne 0 ]; then echo "gate-bench: vvp exited with $$status" >&2; exit 1; fi; \
	if [ "$$(grep -cE '^failures = [0-9]+$$' $(GATE_BENCH_LOG))" -ne 1 ]; then \
		echo "gate-bench: no single 'failures = N' line in $(GATE_BENCH_LOG)" >&2; exit 1; fi
