# Design sweeps on transistors

.PHONY: sweep

# Sweep coil, node and baseband capacitors
sweep: build
	$(PYTHON) scripts/sweep.py --out build/sweep --table doc/sweep.csv
