# Drawn cells: switch bank and switch-gate driver

PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_PLOTS := doc/plots/swbank_layout.png doc/plots/drv_layout.png

.PHONY: layout layout-plots

# Draw both cells and count the bank's wire resistance
# The scripts take a second, so they always run and never leave a stale GDS.
layout:
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/swbank.py --gds build/gds/swbank.gds --wires ip/swbank_wires.spice \
		--command "make layout"
	$(PYTHON_EXE) layout/drv.py --gds build/gds/drv.gds

# Plot both cells for the documents
layout-plots: layout
	$(PYTHON_EXE) layout/plot.py build/gds/swbank.gds doc/plots/swbank_layout.png
	$(PYTHON_EXE) layout/plot.py build/gds/drv.gds doc/plots/drv_layout.png
