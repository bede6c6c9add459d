PYTHON  ?= python3
SIGNOFF ?= signoff
XSCHEM  ?= xschem
HOME    ?= $(CURDIR)/build/home

NETLIST := build/xschem/slateladder.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlist test pytest signoff crossings mismatch datasheet-plots clean

all: netlist cosim layout model flow

include rtl/rtl.mk
include layout/layout.mk
include model/model.mk
include flow/flow.mk

# TOP-LEVEL NETLIST
# xschem wants a user folder, so one is made where HOME has none. The top level descends into
# the analog level, so one netlist holds both subcircuits.
netlist: $(NETLIST)

$(NETLIST): xschem/slateladder.sch xschem/slateladder_analog.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && $(XSCHEM) -n -s -q -x --rcfile xschemrc \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o ../$(dir $@) slateladder.sch
	@for top in slateladder slateladder_analog; do \
		grep -q "^\.subckt $$top " $@ || { echo "netlist: no .subckt $$top in $@" >&2; exit 1; }; done

# SET-UP
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# TESTS
test: pytest rtl-bench
	@grep -qx 'failures = 0' $(RTL_BENCH_LOG) || { echo 'test: the sequencer bench has failures' >&2; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# CROSSINGS AND MISMATCH OUTSIDE CI
crossings: all
	$(PYTHON) benches/crossings.py

mismatch: all
	$(PYTHON) benches/mismatch.py

# DATASHEET CURVES OUTSIDE CI
# The distortion curve reads the table that make spectra writes.
datasheet-plots: all
	$(PYTHON) benches/datasheet_plots.py

clean:
	rm -rf build
