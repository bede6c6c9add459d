# VERILOG-A MODEL
OPENVAF ?= openvaf
MODEL_OSDI := build/model/slateladder.osdi

.PHONY: model model-card code-sweep spectra

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/slateladder.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# Outside CI: the process cards, the code sweep and the long spectra
# Each process card is fitted at its own corner. The model bench writes its fresh fit over the card
# when SLATELADDER_WRITE_CARD names it.
MODEL_CARDS := tt:tt ss:ss_cold ff:ff_hot

model-card: all
	@for pair in $(MODEL_CARDS); do \
		process=$${pair%%:*}; corner=$${pair#*:}; card=$(CURDIR)/model/slateladder_$$process.card; \
		SLATELADDER_WRITE_CARD=$$card $(SIGNOFF) sim signoff/slateladder.toml model --corner $$corner \
			--out build/model/signoff/card_$$process $(MODEL_SIM_FLAGS) || exit 1; \
		head -1 $$card | grep -q '^\* Generated' || { echo "model-card: no card written at $$corner" >&2; exit 1; }; \
	done

# CODE_SWEEP_FLAGS=--temperature-only runs the typical card over temperature alone.
code-sweep: all
	$(PYTHON) benches/code_sweep.py $(CODE_SWEEP_FLAGS)

spectra: all
	$(PYTHON) benches/spectra.py
