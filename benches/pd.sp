* Power-down current, clocks stopped

* The macro runs at the 100 MHz centre, EN falls at 250 ns, CLK40 stops with
* it and CLK4X stops 10 ns later, once high and once low. The wake bench
* finds the output within 1 dB of its final level at most 0.17 us after EN
* rises, so the macro stops from a steady run. The last 10 us of
* the 50 us hold give the current and the distance of each clock generator
* node from its nearer rail.
.include macro_rig.inc
.param fc=100e6 tone_lo=0 tone_mid=0 tone_hi=0 t_en=20n t_off=250n
.param c40_pulses=10 c4_pulses=104

* No tone runs, so the solver may take 100 ns steps through the hold, where
* nothing switches. The clock edges still set their own breakpoints while the
* macro runs.

.control
set num_threads=1
save v(vdd) i(vdd) v(xdut.xclk.xflop1.front) v(xdut.xclk.xflop1.middle) v(xdut.xclk.q1) v(xdut.xclk.xflop2.front) v(xdut.xclk.xflop2.middle) v(xdut.xclk.q2) v(xdut.xclk.xflop3.front) v(xdut.xclk.xflop3.middle) v(xdut.xclk.q3) v(xdut.xclk.xflop4.front) v(xdut.xclk.xflop4.middle) v(xdut.xclk.q4) v(xdut.xclk.ring_clock) v(xdut.xclk.ring_clock_n) v(xdut.xclk.phase1_n) v(xdut.xclk.phase2_n) v(xdut.xclk.phase3_n) v(xdut.xclk.phase4_n) v(xdut.xclk.xretime1.master) v(xdut.xclk.xretime1.master_n) v(xdut.xclk.xretime1.slave) v(xdut.xclk.xretime1.output_n) v(xdut.xclk.xretime2.master) v(xdut.xclk.xretime2.master_n) v(xdut.xclk.xretime2.slave) v(xdut.xclk.xretime2.output_n) v(xdut.xclk.xretime3.master) v(xdut.xclk.xretime3.master_n) v(xdut.xclk.xretime3.slave) v(xdut.xclk.xretime3.output_n) v(xdut.xclk.xretime4.master) v(xdut.xclk.xretime4.master_n) v(xdut.xclk.xretime4.slave) v(xdut.xclk.xretime4.output_n) v(xdut.xclk.master1) v(xdut.xclk.first) v(xdut.xclk.master2) v(xdut.xclk.second) v(xdut.xclk.enable) v(xdut.xclk.enable_n) v(xdut.xclk.running_n) v(xdut.xclk.q2_n) v(xdut.xclk.seen1_n) v(xdut.xclk.seen3_n) v(xdut.xclk.stale_n)
set wr_singlescale
set wr_vecnames

* stop CLK4X low, then high
foreach level 0 1
  alterparam c4_stop_high = $level
  reset
  tran 1n 50.25u 0 100n
  let tran_points = length(time)
  echo tran_points_clock_high_$level = $&tran_points
  let vdd = v(vdd)
  let idd = -i(vdd)
  let n_flop1_front = v(xdut.xclk.xflop1.front)
  let n_flop1_middle = v(xdut.xclk.xflop1.middle)
  let n_q1 = v(xdut.xclk.q1)
  let n_flop2_front = v(xdut.xclk.xflop2.front)
  let n_flop2_middle = v(xdut.xclk.xflop2.middle)
  let n_q2 = v(xdut.xclk.q2)
  let n_flop3_front = v(xdut.xclk.xflop3.front)
  let n_flop3_middle = v(xdut.xclk.xflop3.middle)
  let n_q3 = v(xdut.xclk.q3)
  let n_flop4_front = v(xdut.xclk.xflop4.front)
  let n_flop4_middle = v(xdut.xclk.xflop4.middle)
  let n_q4 = v(xdut.xclk.q4)
  let n_ring_clock = v(xdut.xclk.ring_clock)
  let n_ring_clock_n = v(xdut.xclk.ring_clock_n)
  let n_phase1_n = v(xdut.xclk.phase1_n)
  let n_phase2_n = v(xdut.xclk.phase2_n)
  let n_phase3_n = v(xdut.xclk.phase3_n)
  let n_phase4_n = v(xdut.xclk.phase4_n)
  let n_retime1_master = v(xdut.xclk.xretime1.master)
  let n_retime1_master_n = v(xdut.xclk.xretime1.master_n)
  let n_retime1_slave = v(xdut.xclk.xretime1.slave)
  let n_retime1_output_n = v(xdut.xclk.xretime1.output_n)
  let n_retime2_master = v(xdut.xclk.xretime2.master)
  let n_retime2_master_n = v(xdut.xclk.xretime2.master_n)
  let n_retime2_slave = v(xdut.xclk.xretime2.slave)
  let n_retime2_output_n = v(xdut.xclk.xretime2.output_n)
  let n_retime3_master = v(xdut.xclk.xretime3.master)
  let n_retime3_master_n = v(xdut.xclk.xretime3.master_n)
  let n_retime3_slave = v(xdut.xclk.xretime3.slave)
  let n_retime3_output_n = v(xdut.xclk.xretime3.output_n)
  let n_retime4_master = v(xdut.xclk.xretime4.master)
  let n_retime4_master_n = v(xdut.xclk.xretime4.master_n)
  let n_retime4_slave = v(xdut.xclk.xretime4.slave)
  let n_retime4_output_n = v(xdut.xclk.xretime4.output_n)
  let n_master1 = v(xdut.xclk.master1)
  let n_first = v(xdut.xclk.first)
  let n_master2 = v(xdut.xclk.master2)
  let n_second = v(xdut.xclk.second)
  let n_enable = v(xdut.xclk.enable)
  let n_enable_n = v(xdut.xclk.enable_n)
  let n_running_n = v(xdut.xclk.running_n)
  let n_q2_n = v(xdut.xclk.q2_n)
  let n_seen1_n = v(xdut.xclk.seen1_n)
  let n_seen3_n = v(xdut.xclk.seen3_n)
  let n_stale_n = v(xdut.xclk.stale_n)
  wrdata pd_clock_high_{$level}.txt vdd idd n_flop1_front n_flop1_middle n_q1 n_flop2_front n_flop2_middle n_q2 n_flop3_front n_flop3_middle n_q3 n_flop4_front n_flop4_middle n_q4 n_ring_clock n_ring_clock_n n_phase1_n n_phase2_n n_phase3_n n_phase4_n n_retime1_master n_retime1_master_n n_retime1_slave n_retime1_output_n n_retime2_master n_retime2_master_n n_retime2_slave n_retime2_output_n n_retime3_master n_retime3_master_n n_retime3_slave n_retime3_output_n n_retime4_master n_retime4_master_n n_retime4_slave n_retime4_output_n n_master1 n_first n_master2 n_second n_enable n_enable_n n_running_n n_q2_n n_seen1_n n_seen3_n n_stale_n
end
.endc
