* Port DC block

* 110 MIM units give 200 pF, 8 ohm at 100 MHz. The bottom plate faces the
* 50 ohm port, where its substrate capacitance matters least.
.subckt dcblk PORT NODE
XC1 NODE PORT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110
.ends dcblk
