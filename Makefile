SYSTEM_PYTHON ?= python3
VENV    := build/venv
PYTHON  := $(CURDIR)/$(VENV)/bin/python
SIGNOFF ?= signoff
XSCHEM  ?= xschem
HOME    ?= $(CURDIR)/build/home

# PYTHON ENVIRONMENT
# The packages go into a virtual environment under build/, because the system's python3 may be
# externally managed (PEP 668). Its bin/ leads PATH, so the benches' own python3 commands under
# signoff take it too. System site packages stay visible, and pip fetches only what is missing.
export VIRTUAL_ENV := $(CURDIR)/$(VENV)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

NETLIST := build/xschem/slateladder.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlist test pytest signoff crossings mismatch startup-low datasheet-plots clean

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
	@mkdir -p build
	test -x $(PYTHON) || $(SYSTEM_PYTHON) -m venv --system-site-packages $(VENV)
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

# LOW-RANGE START-UP AT CODE 1 OUTSIDE CI
# About 740 us of simulated time on the drawn cells at tt, over an hour of one core. CI runs the
# same case on the model.
startup-low: all
	$(SIGNOFF) sim signoff/slateladder.toml startup --corner tt --at range=1 --out build/startup_low

# DATASHEET CURVES OUTSIDE CI
# The distortion curve reads the table that make spectra writes.
datasheet-plots: all
	$(PYTHON) benches/datasheet_plots.py

clean:
	rm -rf build
