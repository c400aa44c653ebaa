# Sequencer synthesis onto sky130_fd_sc_hd

yosys -import

if {$argc != 1} {
    error "usage: yosys -p \"tcl rtl/synth.tcl OUTPUT_STEM\""
}
set stem [lindex $argv 0]

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $liberty]} {
    error "Liberty file not found: $liberty"
}

# Read the kit cells as black boxes
read_liberty -lib $liberty

read_slang rtl/seq.sv --top seq
hierarchy -check -top seq

# Map to kit cells
synth -top seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
yosys rename -enumerate -pattern cell_%
check -assert
stat -liberty $liberty

write_json $stem.json
write_verilog -noattr -noexpr -nohex -nodec $stem.v
