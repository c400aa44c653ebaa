* meinpathfilter top level

* Design values, from the coil and capacitor sweep: 25 nH, and 138 MIM units
* (251 pF) for each baseband capacitor. The sweep target overrides them.
.param lcoil=25n cbb_units=138

.subckt meinpathfilter RF_IN RF_OUT CLK4X CLK40 EN RST_N READY VDD VSS fc=180e6

* port DC blocks
XDCIN RF_IN A dcblk
XDCOUT RF_OUT B dcblk

* series coil between the banks
XCOIL A B coil l={lcoil} fc={fc}

* RF node bias and precharge level
XBIAS A B VB VDD VSS bias

* bank 1 at node A
* The routes are floorplan estimates: 100 um of 20 um met5 from the node to the
* switches, 120 um of 20 um met4 from each switch to its capacitor array, and a
* 200 um by 50 um met3 ground return. Their 0.6 ohm add to Ron far from fc.
RA1 A SA sky130_fd_pr__res_generic_m5 w=20 l=100
XSW1 SA G1 G2 G3 G4 SA1 SA2 SA3 SA4 VSS swbank
RA11 SA1 CA1 sky130_fd_pr__res_generic_m4 w=20 l=120
RA12 SA2 CA2 sky130_fd_pr__res_generic_m4 w=20 l=120
RA13 SA3 CA3 sky130_fd_pr__res_generic_m4 w=20 l=120
RA14 SA4 CA4 sky130_fd_pr__res_generic_m4 w=20 l=120
XCAP1 CA1 CA2 CA3 CA4 GA bbcap units={cbb_units}
RGA GA VSS sky130_fd_pr__res_generic_m3 w=50 l=200
XPCH1 CA1 CA2 CA3 CA4 VB PCH VSS pchg

* bank 2 at node B
RB1 B SB sky130_fd_pr__res_generic_m5 w=20 l=100
XSW2 SB G5 G6 G7 G8 SB1 SB2 SB3 SB4 VSS swbank
RB11 SB1 CB1 sky130_fd_pr__res_generic_m4 w=20 l=120
RB12 SB2 CB2 sky130_fd_pr__res_generic_m4 w=20 l=120
RB13 SB3 CB3 sky130_fd_pr__res_generic_m4 w=20 l=120
RB14 SB4 CB4 sky130_fd_pr__res_generic_m4 w=20 l=120
XCAP2 CB1 CB2 CB3 CB4 GB bbcap units={cbb_units}
RGB GB VSS sky130_fd_pr__res_generic_m3 w=50 l=200
XPCH2 CB1 CB2 CB3 CB4 VB PCH VSS pchg

* clocks and drivers
XCLK CLK4X RUN PH1 PH2 PH3 PH4 RUNNING VDD VSS clkgen
XDRV1 PH1 G1 VDD VSS drv
XDRV2 PH2 G2 VDD VSS drv
XDRV3 PH3 G3 VDD VSS drv
XDRV4 PH4 G4 VDD VSS drv
XDRV5 PH1 G5 VDD VSS drv
XDRV6 PH2 G6 VDD VSS drv
XDRV7 PH3 G7 VDD VSS drv
XDRV8 PH4 G8 VDD VSS drv

* sequencer
XSEQ CLK40 EN RST_N RUNNING RUN PCH READY VDD VSS seq

* Estimated wire loads. The DC blocks' bottom plates are 1.1e5 um2 of met3
* at 12.4 aF/um2, and the RF routes add 0.2 pF at each node.
CWIN RF_IN VSS 1.36p
CWOUT RF_OUT VSS 1.36p
CWA A VSS 0.2p
CWB B VSS 0.2p
CWPH1 PH1 VSS 40f
CWPH2 PH2 VSS 40f
CWPH3 PH3 VSS 40f
CWPH4 PH4 VSS 40f
CWG1 G1 VSS 25f
CWG2 G2 VSS 25f
CWG3 G3 VSS 25f
CWG4 G4 VSS 25f
CWG5 G5 VSS 25f
CWG6 G6 VSS 25f
CWG7 G7 VSS 25f
CWG8 G8 VSS 25f
.ends meinpathfilter
