current_design seq
create_clock -name CLK40 -period 25.0000 [get_ports {clk40}]
set_propagated_clock [get_clocks {CLK40}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
