* Wake-up at the 100 MHz centre

.include macro_rig.inc
.param fc=100e6 tone_lo=0 tone_hi=0 t_en=50n

* The record holds the wake-up and the 20 settled periods that give the final
* amplitude. The baseband capacitors settle with a time constant near 50 ns,
* so 600 ns is enough at every corner, and 100 ps steps are fine for an
* envelope at 100 MHz. READY, due near 280 ns, is timed in the same record.
.control
set num_threads=1
save v(rf_out) v(ready) v(vdd)
tran 10p 600n 0 100p
let tran_points = length(time)
echo tran_points = $&tran_points
set wr_singlescale
set wr_vecnames
let vout = v(rf_out)
wrdata wake.txt vout ready vdd
.endc
