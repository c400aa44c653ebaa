# Delay chain kept through repair

set delay_cells [get_cells * -filter "ref_name == sky130_fd_sc_hd__clkdlybuf4s50_1"]
if { [llength $delay_cells] != 5 } {
  error "expected 5 delay cells, found [llength $delay_cells]"
}

# Connect the supplies before marking
# global_connect skips dont_touch instances, so the PDN step would leave the
# delay cells with VPWR, VPB, VGND and VNB open.
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$|^VPB$} -power
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$|^VNB$} -ground
global_connect

# Mark the precharge delay cells and their outputs
# Placement and repair remove or resize buffers, and these five are the only
# delay between run falling and pch rising.
set_dont_touch $delay_cells
set_dont_touch [get_nets -of_objects [get_pins -of_objects $delay_cells -filter "direction == output"]]
puts "dont_touch on [llength $delay_cells] delay cells"
