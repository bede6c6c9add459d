# VERILOG-A MODEL
OPENVAF ?= openvaf
MODEL_OSDI := build/model/slateladder.osdi

.PHONY: model model-card code-sweep spectra

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/slateladder.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# Outside CI: the typical card, the code sweep and the long spectra
# The model bench writes its fresh fit over the card when SLATELADDER_WRITE_CARD names it.
model-card: all
	SLATELADDER_WRITE_CARD=$(CURDIR)/model/slateladder_tt.card $(SIGNOFF) sim signoff/slateladder.toml model --corner tt --out build/model/signoff/card_tt
	@head -1 model/slateladder_tt.card | grep -q '^\* Generated' || { echo 'model-card: no card written' >&2; exit 1; }

code-sweep: all
	$(PYTHON) benches/code_sweep.py

spectra: all
	$(PYTHON) benches/spectra.py
