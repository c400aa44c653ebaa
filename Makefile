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

# Datasheet table and plots from the last sign-off run
datasheet: deps
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_OUT)/spec/values.csv \
		--run "signoff run signoff/meinpathfilter.toml (swbank and drv extracted, every other block schematic), as .ci/run makes it" \
		--source "extracted swbank and drv"
	$(PYTHON) scripts/plot_datasheet.py --clkgen $(SIGNOFF_OUT)/spec/clkgen/tt \
		--filter $(SIGNOFF_OUT)/spec/f320/tt --label "extracted swbank and drv, tt" --out doc/plots

clean:
	rm -rf build
