# Extracted netlists of the drawn cells

DRAWN := swbank drv

.PHONY: extracted

extracted: $(DRAWN:%=build/extracted/%.merged.spice)

# Extract with signoff, then merge the fingers
# Magic writes every finger as its own device, which doubles the device count
# of a whole-macro run, so each cell is simulated with its parallel fingers
# merged and every extracted capacitor kept (Design review, R19).
build/extracted/%.merged.spice: build/gds/%.gds ip/%.spice signoff/%.toml scripts/merge_fingers.py
	signoff extract signoff/$*.toml $*
	python3 scripts/merge_fingers.py build/extracted/$*.spice $@

build/gds/swbank.gds build/gds/drv.gds: layout
