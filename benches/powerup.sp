* First EN after power-up at the 320 MHz centre

.include macro_rig.inc
.param fc=320e6 tone_lo=0 tone_hi=0 t_en=1m

* VDD and RST_N ramp from 0 V in t_ramp with no operating point, so the
* divider starts to charge VB and the baseband capacitors at time zero. The
* clocks and the tone start t_lead before EN, as they would in a receiver
* that powers its synthesiser up first; the precharge does not depend on
* them, because EN low holds pch on even with CLK40 stopped. EN rises 3 ns
* before a CLK40 edge, as in the wake bench. The record ends 500 ns after EN,
* and the loss is read over its last 100 ns.
.param t_ramp=1u t_lead=0.8u
.csparam vdd_v={vdd}
.csparam fc_v={fc}
.csparam t_en_v={t_en}
.csparam t_clk_v={t_en-t_lead}
.csparam t_ramp_v={t_ramp}
.csparam a_tone_v={a_tone}

* Breakpoints every 50 ps from the clock start on hold the steps to the
* 50 ps of the f320 bench there; the charge before it takes large steps.
VBRK brk 0 pulse(0 1 {t_en-t_lead} 50p 50p 0 100p)
RBRK brk 0 1k

.control
set num_threads=1
let c4_width = 1/(8*fc_v) - 50p
let c4_period = 1/(4*fc_v)
let c40_delay = t_clk_v + 3n
alter @vdd[pwl] = [ 0 0 $&t_ramp_v $&vdd_v ]
alter @vrst[pwl] = [ 0 0 $&t_ramp_v $&vdd_v ]
alter @vc4[pulse] = [ 0 $&vdd_v $&t_clk_v 50p 50p $&c4_width $&c4_period 0 ]
alter @vc40[pulse] = [ 0 $&vdd_v $&c40_delay 200p 200p 12.3n 25n 0 ]
alter @vt2[sin] = [ 0 $&a_tone_v $&fc_v $&t_clk_v 0 0 ]
let t_stop = t_en_v + 500n
save v(vemf) v(rf_out) v(vdd) v(xdut.vb) v(xdut.a)
tran 1u $&t_stop 0 10u uic
let tran_points = length(time)
echo tran_points = $&tran_points
meas tran vb_en_v find v(xdut.vb) at=$&t_en_v
let t_from = t_en_v + 400n
meas tran a_end_v avg v(xdut.a) from=$&t_from to=$&t_stop
echo vb_en_v = $&vb_en_v
echo a_end_v = $&a_end_v
set wr_singlescale
set wr_vecnames
let vemf = v(vemf)
let vout = v(rf_out)
wrdata filter.txt vemf vout
.endc
