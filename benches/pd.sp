* Power-down current, clocks stopped

* The macro runs at the 100 MHz centre, EN falls at 400 ns, CLK40 stops with
* it and CLK4X stops 10 ns later, once high and once low. The last 10 us of
* the 50 us hold give the current and the distance of each clock generator
* node from its nearer rail.
.include macro_rig.inc
.param fc=100e6 tone_lo=0 tone_mid=0 tone_hi=0 t_en=20n t_off=400n
.param c40_pulses=16 c4_pulses=164

* No tone runs, so the solver may take 10 ns steps through the hold. The clock
* edges still set their own breakpoints while the macro runs.

.control
set num_threads=1
save v(vdd) i(vdd) v(xdut.xclk.xflop1.front) v(xdut.xclk.xflop1.middle) v(xdut.xclk.q1) v(xdut.xclk.xflop2.front) v(xdut.xclk.xflop2.middle) v(xdut.xclk.q2) v(xdut.xclk.xflop3.front) v(xdut.xclk.xflop3.middle) v(xdut.xclk.q3) v(xdut.xclk.xflop4.front) v(xdut.xclk.xflop4.middle) v(xdut.xclk.q4) v(xdut.xclk.ring_clock) v(xdut.xclk.enable_n) v(xdut.xclk.enable4_n) v(xdut.xclk.running_n) v(xdut.xclk.first) v(xdut.xclk.second)
set wr_singlescale
set wr_vecnames

* stop CLK4X low, then high
foreach level 0 1
  alterparam c4_stop_high = $level
  reset
  tran 1n 50.4u 0 10n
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
  let n_enable_n = v(xdut.xclk.enable_n)
  let n_enable4_n = v(xdut.xclk.enable4_n)
  let n_running_n = v(xdut.xclk.running_n)
  let n_first = v(xdut.xclk.first)
  let n_second = v(xdut.xclk.second)
  wrdata pd_clock_high_{$level}.txt vdd idd n_flop1_front n_flop1_middle n_q1 n_flop2_front n_flop2_middle n_q2 n_flop3_front n_flop3_middle n_q3 n_flop4_front n_flop4_middle n_q4 n_ring_clock n_enable_n n_enable4_n n_running_n n_first n_second
end
.endc
