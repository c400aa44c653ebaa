* Filter at the 320 MHz centre, three tones

.include macro_rig.inc
.param fc=320e6 offset=50e6 tone_lo=1 tone_hi=1 t_en=20n

.control
set num_threads=1
save v(vemf) v(rf_out) v(vdd) i(vdd)
tran 10p 360n 0 50p
let tran_points = length(time)
echo tran_points = $&tran_points
set wr_singlescale
set wr_vecnames
let vemf = v(vemf)
let vout = v(rf_out)
let vdd = v(vdd)
let idd = -i(vdd)
wrdata filter.txt vemf vout vdd idd
.endc
