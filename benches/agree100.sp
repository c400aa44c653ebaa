* Filter at the 100 MHz centre against the model, centre tone alone

.include macro_rig.inc
.param fc=100e6 offset=50e6 tone_lo=0 tone_hi=0 t_en=20n

* The agree bench sets the stop time at each corner from the model's settling.
.param agree_stop=440n
.csparam agree_stop={agree_stop}

* Loosen the truncation-error control. Against a reference run with trtol=1
* and reltol=1e-4 (44 621 points, 2.716 dB at tt), trtol=20 reads the centre
* loss 0.02 dB high, as the default does, in three quarters of the points.
.options trtol=20

.control
set num_threads=1
save v(vemf) v(rf_out) v(xdut.g1)
tran 10p $&agree_stop 0 200p
let tran_points = length(time)
echo tran_points = $&tran_points
set wr_singlescale
set wr_vecnames
let vemf = v(vemf)
let vout = v(rf_out)
let gate = v(xdut.g1)
wrdata agree100.txt vemf vout gate
.endc
