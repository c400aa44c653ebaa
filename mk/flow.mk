# Sequencer through the stock OpenROAD flow

.PHONY: flow flow-test

# Run the flow and print its figures
# SIGNOFF_DIR would win over the folder, so it is cleared here.
flow:
	SIGNOFF_DIR= $(PYTHON) flow/bench.py build/flow

flow-test:
	$(PYTHON) -m pytest -q tests/test_flow_bench.py
