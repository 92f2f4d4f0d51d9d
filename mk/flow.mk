# ==============================================================================
# flow.mk             stock OpenROAD flow of the test logic
# ==============================================================================

PYTHON   ?= python3
FLOW_OUT ?= build/flow

.PHONY: flow

# The script clears its own variant first, so every run starts clean
flow:
	$(PYTHON) flow/run_flow.py --out $(FLOW_OUT)
