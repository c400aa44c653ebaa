* Wake-up at the 100 MHz centre

.include macro_rig.inc
.param fc=100e6 tone_lo=0 tone_hi=0 t_en=50n

.control
save v(rf_out)
tran 10p 1u 0 50p
set wr_singlescale
set wr_vecnames
let vout = v(rf_out)
wrdata wake.txt vout
.endc
