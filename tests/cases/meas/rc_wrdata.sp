rc low-pass written by wrdata
V1 a 0 SIN(0 1 100meg)
R1 a b 50
C1 b 0 20p
.control
set wr_singlescale
set wr_vecnames
tran 0.2n 20n
let vemf = v(a)
let vout = v(b)
wrdata rc_wrdata.txt vemf vout
.endc
.end
