# SEQUENCER FLOW
# ORFS through routing, sign-off timing at slow and fast, and the gate-level bench.
.PHONY: flow

flow:
	$(PYTHON) flow/run_flow.py
