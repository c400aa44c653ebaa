# Sequencer constraints

current_design seq

# Clock
create_clock -name CLK40 -period 25.0 [get_ports clk40]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {en rst_n running}]

# Time EN and RST_N into the asynchronous clears
# Both are asynchronous to CLK40 and reach only the flops' clears. Timing them
# against CLK40 keeps recovery and removal checked, and the two-flop chain on
# the release absorbs a release that misses them.
set_input_delay -clock CLK40 -max 5.0 [get_ports {en rst_n}]
set_input_delay -clock CLK40 -min 0.0 [get_ports {en rst_n}]

# Bound running into its synchroniser
# running is launched on CLK4X in the clock generator, asynchronous to CLK40.
# The zero input delay only ties the port to a clock for check_setup, and the
# max delay sets the bound.
set_input_delay -clock CLK40 0.0 [get_ports running]
# Asynchronous input into a two-flop synchroniser, so only its wire is bounded
set_max_delay 5.0 -ignore_clock_latency -from [get_ports running]
# No hold relation exists across clocks, and repair would pad the synchroniser input
set_false_path -hold -from [get_ports running]

# Budget the outputs
set_output_delay -clock CLK40 -max 5.0 [get_ports {run pch ready}]
set_output_delay -clock CLK40 -min 0.0 [get_ports {run pch ready}]

# Load the outputs
# Estimates with room for wiring: run drives two nand2_1 and four inv_1
# inputs, READY one inv_1, and pch the gates of eight 1/0.5 um nfets in two
# pchg cells.
set_load 0.020 [get_ports run]
set_load 0.010 [get_ports ready]
set_load 0.050 [get_ports pch]
