* Baseband capacitors of one bank

* Each capacitor is an array of 30 um by 30 um MIM units, 1.82 pF each at tt.
* The bottom plate goes to VSS, so its substrate capacitance loads nothing.
.subckt bbcap BB1 BB2 BB3 BB4 VSS units=138
XC1 BB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={units}
XC2 BB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={units}
XC3 BB3 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={units}
XC4 BB4 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={units}
.ends bbcap
