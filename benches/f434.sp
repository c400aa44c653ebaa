* Filter at the 434 MHz centre, centre tone alone

.include macro_rig.inc
.param fc=434e6 offset=50e6 tone_lo=0 tone_hi=0 t_en=20n

.control
set num_threads=1
save v(vemf) v(rf_out)
tran 10p 340n 0 50p
let tran_points = length(time)
echo tran_points = $&tran_points
set wr_singlescale
set wr_vecnames
let vemf = v(vemf)
let vout = v(rf_out)
wrdata filter.txt vemf vout
.endc
