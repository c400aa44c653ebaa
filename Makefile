# meinpathfilter

PYTHON ?= python3
CONFIG := signoff/meinpathfilter.toml
SIGNOFF_OUT ?= build/signoff/meinpathfilter

.PHONY: all deps build test main signoff sweep datasheet clean

all: build

include mk/seq.mk
include mk/flow.mk
include mk/sweep.mk
include mk/layout.mk
include mk/extract.mk
include mk/model.mk

# Install the Python packages that the scripts import
deps: build/.deps

build/.deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	@mkdir -p build
	touch $@

build: deps seq extracted

# Run the unit tests
test: build
	$(PYTHON) -m pytest -q tests

# Run the whole macro at the 320 MHz centre, typical corner
main: build
	signoff sim $(CONFIG) f320 --corner tt --out build/main

# Sign off every configuration
signoff: build
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

# Datasheet, its plots and the README's results table from the last sign-off
# run. The commit is the HEAD of the clone that holds the run, so set
# SIGNOFF_COMMIT when that clone has moved on since.
SIGNOFF_COMMIT ?= $(shell git -C $(SIGNOFF_OUT) rev-parse --short HEAD 2>/dev/null)
SIGNOFF_RUN ?= `signoff run $(CONFIG)` at commit $(SIGNOFF_COMMIT)

datasheet: deps
	$(PYTHON) scripts/plot_datasheet.py $(SIGNOFF_OUT) --run '$(SIGNOFF_RUN)'
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_OUT) --run '$(SIGNOFF_RUN)' \
		--cells signoff/swbank.toml signoff/drv.toml --readme README.md

clean:
	rm -rf build
