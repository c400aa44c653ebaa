* Filter at the 320 MHz centre, seven tones 2 MHz apart

.include macro_rig.inc
.param fc=320e6 offset=2e6 tone_lo=1 tone_hi=1 t_en=20n

* The fc -/+ 4 and 6 MHz tones enter as a current into rf_in. Beside the
* rig's 50 ohm source this equals their EMF in series with vemf, so the rig
* is unchanged. Their phases are spread so the peaks do not add up.
VF1 far1 0 dc 0 sin(0 {a_tone} {fc-4e6} 0 0 100)
VF2 far2 far1 dc 0 sin(0 {a_tone} {fc+4e6} 0 0 220)
VF3 far3 far2 dc 0 sin(0 {a_tone} {fc-6e6} 0 0 300)
VF4 far far3 dc 0 sin(0 {a_tone} {fc+6e6} 0 0 20)
GF 0 rf_in far 0 20m

* The last 500 ns hold whole periods of every tone. The 600 ns before them
* cover the wake-up and about ten time constants of the baseband capacitors.
.control
set num_threads=1
save v(vemf) v(far) v(rf_out)
tran 10p 1100n 0 50p
let tran_points = length(time)
echo tran_points = $&tran_points
set wr_singlescale
set wr_vecnames
let vemf = v(vemf) + v(far)
let vout = v(rf_out)
wrdata filter.txt vemf vout
.endc
