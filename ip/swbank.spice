* Four-path switch bank

.subckt swbank A G1 G2 G3 G4 BB1 BB2 BB3 BB4 VSS
* 240 um in 48 fingers of 5 um, from the passives and width sweep
* Areas and perimeters are those drawn. The end switches share the wide drain
* strips where two pairs of one switch meet, so they carry more drain.
XM1 A G1 BB1 VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=116.15 as=157.2 pd=296.46 ps=302.88
XM2 A G2 BB2 VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=75.6 as=157.2 pd=270.24 ps=302.88
XM3 A G3 BB3 VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=75.6 as=157.2 pd=270.24 ps=302.88
XM4 A G4 BB4 VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=116.4 as=157.2 pd=286.56 ps=302.88
.ends swbank
