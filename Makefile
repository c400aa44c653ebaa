# meinpathfilter

PYTHON ?= python3
CONFIG := signoff/meinpathfilter.toml

.PHONY: all build test main signoff sweep clean

all: build

include mk/seq.mk

build: seq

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

# Sweep coil, node and baseband capacitors on transistors
sweep: build
	$(PYTHON) scripts/sweep.py --out build/sweep --table doc/sweep.csv

clean:
	rm -rf build
