* Driver gate fall

* A kit inverter drives the driver's input, about as strongly as the clock
* generator's phase output, with the phase wire's 40 fF. One switch of the
* bank as drawn (switch 2), its source and drain at VB, and 25 fF of gate
* wire load the output.
VDD vdd 0 {vdd}
VB vb 0 0.3
VA a 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)

XINV a 0 0 vdd vdd in sky130_fd_sc_hd__inv_4
CPH in 0 40f
XD in out vdd 0 drv
XSW vb out vb 0 sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=32 ad=75.6 as=157.2 pd=260.16 ps=281.92
CG out 0 25f

.control
set num_threads=1
tran 1p 5n
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
meas tran fall_s trig v(out) val=$&high fall=1 targ v(out) val=$&low fall=1
meas tran rise_s trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
let fall_ps = fall_s * 1e12
let rise_ps = rise_s * 1e12
echo fall_ps = $&fall_ps
echo rise_ps = $&rise_ps
.endc
