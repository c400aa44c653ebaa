# Sequencer synthesis and netlist

PDK_ROOT ?= /opt/pdk
SEQ_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: seq seq-test seq-bench

seq: build/seq.spice

# Synthesise to kit cells
# abc hangs when TMPDIR is long, so Yosys gets /tmp.
build/seq_synth.json: rtl/seq.sv rtl/synth.tcl $(SEQ_LIBERTY)
	@mkdir -p build
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l build/seq_synth.log -p "tcl rtl/synth.tcl build/seq_synth"

# Write the kit-cell netlist
build/seq.spice: build/seq_synth.json scripts/netlist_spice.py $(SEQ_KIT_SPICE)
	python3 scripts/netlist_spice.py build/seq_synth.json $(SEQ_KIT_SPICE) $@ \
		--command "make seq (python3 scripts/netlist_spice.py build/seq_synth.json $(SEQ_KIT_SPICE) $@)"

seq-test:
	python3 -m pytest -q tests/test_seq_rtl.py

# Run the logic bench on the RTL and the netlist
# An empty SIGNOFF_DIR makes the script use the folder given here.
seq-bench:
	SIGNOFF_DIR= $(PYTHON) benches/seq/run.py build/seq_bench
