* Four-path switch bank

.subckt swbank A G1 G2 G3 G4 BB1 BB2 BB3 BB4 VSS
* 200 um in 40 fingers of 5 um gives Ron near 4 ohm at tt with 1.5 V of overdrive
XM1 A G1 BB1 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XM2 A G2 BB2 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XM3 A G3 BB3 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XM4 A G4 BB4 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
.ends swbank
