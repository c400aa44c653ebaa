* Power-down current, clocks stopped

* The macro runs at the 100 MHz centre, EN falls at 400 ns, CLK40 stops with
* it and CLK4X stops 10 ns later, once high and once low. The last 10 us of
* the 50 us hold give the current.
.include macro_rig.inc
.param fc=100e6 tone_lo=0 tone_hi=0 t_en=20n t_off=400n
.param c40_pulses=16 c4_pulses=164

.control
save v(vdd) i(vdd)
set wr_singlescale
set wr_vecnames

alterparam c4_stop_high=0
reset
tran 100p 50.4u 0 1n
let vdd = v(vdd)
let idd = -i(vdd)
wrdata pd_low.txt vdd idd

alterparam c4_stop_high=1
reset
tran 100p 50.4u 0 1n
let vdd = v(vdd)
let idd = -i(vdd)
wrdata pd_high.txt vdd idd
.endc
