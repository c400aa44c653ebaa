# Design sweeps on transistors

.PHONY: sweep offcentre crossings drv-pair groundpin powerup filter-mc

SWEEP_OUT ?= build/sweep
OFFCENTRE_OUT ?= build/offcentre
CROSSINGS_OUT ?= build/crossings
GROUNDPIN_OUT ?= build/groundpin
POWERUP_OUT ?= build/powerup
PIN ?=
SWEEP_JOBS ?= 3
JOBS ?= 3
OFFCENTRE_FLAGS ?=
CROSSINGS_NOTE ?= clkgen=the gate rows are listed in signoff/pending; the extracted capacitance of the bank and driver does not follow the cap corner, only their resistance does
CROSSINGS_FLAGS ?=

# Sweep DC block, coil and switch width
# Finished runs in SWEEP_OUT whose inputs are unchanged are taken again,
# because the whole sweep takes CPU-hours.
sweep: build
	$(PYTHON) scripts/sweep.py --out $(SWEEP_OUT) --table doc/sweep.csv --reuse -j $(SWEEP_JOBS)

# Run the committed design at fc -/+ 2, 4 and 6 MHz
offcentre: build
	$(PYTHON) scripts/offcentre.py --out $(OFFCENTRE_OUT) --table doc/offcentre.csv $(if $(PIN),--pin $(PIN)) $(OFFCENTRE_FLAGS) -j $(JOBS)

# Run f100 and f320 at ss_hot with a resistance and inductance in VSS
groundpin: build
	$(PYTHON) scripts/groundpin.py --out $(GROUNDPIN_OUT) --table doc/groundpin.csv -j $(JOBS)

# Run f320's loss at ff_hot with VDD ramped up and EN 1 us or 1 ms after it
powerup: build
	$(PYTHON) scripts/powerup.py --out $(POWERUP_OUT) --table doc/powerup.csv -j $(JOBS)

# Run the weakest filter bench with 20 mismatch samples
filter-mc: build
	$(PYTHON) scripts/filter_mc.py --out build/filter_mc --table doc/filter_mc.csv -j $(JOBS)

# Run the shortest bench of each block at the crossings
crossings: build
	$(PYTHON) scripts/crossings.py --out $(CROSSINGS_OUT) --table doc/crossings.md $(if $(PIN),--pin $(PIN)) --note "$(CROSSINGS_NOTE)" $(CROSSINGS_FLAGS) -j $(JOBS)

# Run the driver pair on matched inputs at every corner
DRV_PAIR_OUT ?= build/drv_pair
drv-pair: build
	for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim signoff/sweep/drv_pair.toml drv_pair --corner $$corner --out $(DRV_PAIR_OUT)/$$corner || exit 1; \
	done
