* Filter at the 100 MHz centre, five tones 4 MHz apart

.include macro_rig.inc
.param fc=100e6 offset=4e6 tone_lo=1 tone_hi=1 t_en=20n

* The fc -/+ 8 MHz tones enter as a current into rf_in. Beside the rig's 50 ohm
* source this equals their EMF in series with vemf, so the rig is unchanged.
VF1 far1 0 dc 0 sin(0 {a_tone} {fc-8e6} 0 0 100)
VF2 far far1 dc 0 sin(0 {a_tone} {fc+8e6} 0 0 220)
GF 0 rf_in far 0 20m

* The last 250 ns hold whole periods of every tone. The 400 ns before them
* cover the wake-up and about five time constants of the baseband capacitors.
.control
set num_threads=1
save v(vemf) v(far) v(rf_out)
tran 10p 650n 0 50p
let tran_points = length(time)
echo tran_points = $&tran_points
set wr_singlescale
set wr_vecnames
let vemf = v(vemf) + v(far)
let vout = v(rf_out)
wrdata filter.txt vemf vout
.endc
