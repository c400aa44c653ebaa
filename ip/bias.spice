* RF node bias divider

.subckt bias FEEDA FEEDB VB VDD VSS
* upper leg, 8 x 166.5 kohm of 1 um high-po; 1.33 Mohm keeps the whole divider near 1.1 uA
XRU1 VDD u1 VSS sky130_fd_pr__res_high_po w=1 l=512
XRU2 u1 u2 VSS sky130_fd_pr__res_high_po w=1 l=512
XRU3 u2 u3 VSS sky130_fd_pr__res_high_po w=1 l=512
XRU4 u3 u4 VSS sky130_fd_pr__res_high_po w=1 l=512
XRU5 u4 u5 VSS sky130_fd_pr__res_high_po w=1 l=512
XRU6 u5 u6 VSS sky130_fd_pr__res_high_po w=1 l=512
XRU7 u6 u7 VSS sky130_fd_pr__res_high_po w=1 l=512
XRU8 u7 VB VSS sky130_fd_pr__res_high_po w=1 l=512

* lower leg, 2 x 133.3 kohm, so VB = 0.3 V at 1.8 V
XRL1 VB l1 VSS sky130_fd_pr__res_high_po w=1 l=410
XRL2 l1 VSS VSS sky130_fd_pr__res_high_po w=1 l=410

* tap capacitor, 9.8 pF
XC1 VB VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* 50 kohm feeds, so the two RF nodes and the tap load neither port
XRA VB FEEDA VSS sky130_fd_pr__res_high_po w=1 l=153.6
XRB VB FEEDB VSS sky130_fd_pr__res_high_po w=1 l=153.6
.ends bias
