* Power-down leakage by block

* Each block sits on its own supply at its power-down operating point: driver
* inputs low, run low with CLK4X low, the sequencer held in reset with both
* clocks low. The whole-macro figure comes from the pd bench.
*
* The currents come from the last 200 ns of a 400 ns hold, not from an
* operating point. A failed operating point turns silently into a transient
* one and can leave a latch between its rails.
VDRV vdrv 0 {vdd}
VCLK vclk 0 {vdd}
VSEQ vseq 0 {vdd}
VBIA vbia 0 {vdd}

* eight drivers with their inputs low
XD1 0 g1 vdrv 0 drv
XD2 0 g2 vdrv 0 drv
XD3 0 g3 vdrv 0 drv
XD4 0 g4 vdrv 0 drv
XD5 0 g5 vdrv 0 drv
XD6 0 g6 vdrv 0 drv
XD7 0 g7 vdrv 0 drv
XD8 0 g8 vdrv 0 drv

* clock generator stopped
XCK 0 0 ph1 ph2 ph3 ph4 running vclk 0 clkgen

* sequencer in reset
XSEQ 0 0 0 0 run pch ready vseq 0 seq

* bias divider
XBIAS feed_a feed_b vb vbia 0 bias

.control
set num_threads=1
save i(vdrv) i(vclk) i(vseq) i(vbia)
tran 1n 400n 0 10n
let tran_points = length(time)
echo tran_points = $&tran_points
meas tran drv_current avg i(vdrv) from=200n to=400n
meas tran clkgen_current avg i(vclk) from=200n to=400n
meas tran seq_current avg i(vseq) from=200n to=400n
meas tran bias_current avg i(vbia) from=200n to=400n
let drv_leak_ua = -drv_current * 1e6
let clkgen_leak_ua = -clkgen_current * 1e6
let seq_leak_ua = -seq_current * 1e6
let bias_ua = -bias_current * 1e6
let logic_leak_ua = drv_leak_ua + clkgen_leak_ua
echo drv_leak_ua = $&drv_leak_ua
echo clkgen_leak_ua = $&clkgen_leak_ua
echo seq_leak_ua = $&seq_leak_ua
echo bias_ua = $&bias_ua
echo logic_leak_ua = $&logic_leak_ua
.endc
