* Filter at the 320 MHz centre against the model, centre tone alone

.include macro_rig.inc
.param fc=320e6 offset=50e6 tone_lo=0 tone_hi=0 t_en=20n

* The agree bench sets the stop time at each corner from the model's settling.
.param agree_stop=380n
.csparam agree_stop={agree_stop}

* Loosen the truncation-error control a little. Against a reference run with
* trtol=1 and reltol=1e-4 (88 012 points, 3.123 dB at tt at 400 ns), trtol=10
* reads the centre loss within 0.02 dB, as the default does, in seven eighths
* of the points. Looser settings read it up to 0.08 dB off.
.options trtol=10

.control
set num_threads=1
save v(vemf) v(rf_out) v(xdut.g1)
tran 10p $&agree_stop 0 50p
let tran_points = length(time)
echo tran_points = $&tran_points
set wr_singlescale
set wr_vecnames
let vemf = v(vemf)
let vout = v(rf_out)
let gate = v(xdut.g1)
wrdata agree320.txt vemf vout gate
.endc
