* Switch-gate driver

.subckt drv IN OUT VDD VSS
* first stage, about a seventh of the last, with equal rise and fall
XP1 drive_n IN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=6.3 pd=10.58 ps=22.52 $ drive_n rises as fast as it falls at tt, so only the last stage skews the gate
XN1 drive_n IN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3.3 nf=1 ad=0.957 as=2.079 pd=7.18 ps=7.86 $ as XP1

* last stage on the 240 um switch gate
XP2 OUT drive_n VDD VDD sky130_fd_pr__pfet_01v8_hvt l=0.15 w=64 nf=8 ad=9.28 as=25.2 pd=66.32 ps=86.3 $ high threshold keeps power-down leakage low, widened for a gate rise within 150 ps at ss
XN2 OUT drive_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=8 ad=5.22 as=14.175 pd=38.32 ps=51.3 $ gate fall within 80 ps at ss
.ends drv
