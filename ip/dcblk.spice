* Port DC block

* 33 MIM units give 60 pF, 27 ohm at 100 MHz. The smaller block lifts the
* rejection below 100 MHz (Design review, R14). The bottom plate faces the
* 50 ohm port, where its substrate capacitance matters least.
.subckt dcblk PORT NODE
XC1 NODE PORT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
.ends dcblk
