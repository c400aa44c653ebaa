# LPTV model of the filter and its sweeps

MODEL_OUT ?= build/model
MODEL_FLAGS ?=
MODEL_JOBS ?= 2

.PHONY: offcentre-model tuning band-sweep model-test

# Gains at fc and fc -/+ 2, 4 and 6 MHz at tt, ss_hot and ss_cold
offcentre-model: build
	$(PYTHON) -m model.offcentre --out $(MODEL_OUT) --table doc/offcentre_model.csv $(MODEL_FLAGS)

# S21 and loss from 100 to 434 MHz at tt and the worst corners
tuning: build
	$(PYTHON) -m model.tuning --out $(MODEL_OUT) --plots doc/plots $(MODEL_FLAGS)

# Baseband capacitors, coil, DC blocks and switch width for the band
band-sweep: build
	$(PYTHON) -m model.band_sweep --out $(MODEL_OUT) --table doc/band_sweep.csv -j $(MODEL_JOBS) $(MODEL_FLAGS)

model-test:
	$(PYTHON) -m pytest -q tests/test_lptv.py tests/test_model_bench.py
