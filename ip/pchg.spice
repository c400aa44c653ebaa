* Baseband precharge switches

.subckt pchg BB1 BB2 BB3 BB4 VB PCH VSS
* long and narrow, so the off leakage and the gate load on pch stay small
XM1 BB1 PCH VB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 BB2 PCH VB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 BB3 PCH VB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 BB4 PCH VB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pchg
