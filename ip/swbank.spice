* Four-path switch bank

.subckt swbank A G1 G2 G3 G4 BB1 BB2 BB3 BB4 VSS
* 240 um in 32 fingers of 7.5 um, the width from the passives and width sweep
* Areas and perimeters are those drawn. The end switches share the wide drain
* strips where two pairs of one switch meet, so they carry more drain.
XM1 A G1 BB1 VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=32 ad=116.025 as=157.2 pd=285.94 ps=281.92
XM2 A G2 BB2 VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=32 ad=75.6 as=157.2 pd=260.16 ps=281.92
XM3 A G3 BB3 VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=32 ad=75.6 as=157.2 pd=260.16 ps=281.92
XM4 A G4 BB4 VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=32 ad=116.4 as=157.2 pd=271.04 ps=281.92
.ends swbank
