* Divider recovery after CLK4X pauses

.include recover_rig.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddc) v(run) v(running) v(ph1) v(ph3) v(gate1) v(gate2) v(gate3) v(gate4) v(gate5) v(gate6) v(gate7) v(gate8)

* Stop CLK4X after 25 cycles for 20 us, low and then high, and run 20 cycles
* after the restart.
alterparam stop_cycles = 25
alterparam pause = 20u
foreach level 0 1
  alterparam stop_high = $level
  reset
  echo clkgen_pause: CLK4X stopped at level $level for 20 us
  let restart = 1e-9 + 25 / 1.28e9 + 20e-6
  let stop = restart + 20 / 1.28e9
  tran 4p $&stop 0 1n
  let tran_points = length(time)
  echo tran_points_stop_$level = $&tran_points
  let vdd = v(vddc)
  let run = v(run)
  let running = v(running)
  let ph1 = v(ph1)
  let ph3 = v(ph3)
  let g1 = v(gate1)
  let g2 = v(gate2)
  let g3 = v(gate3)
  let g4 = v(gate4)
  let g5 = v(gate5)
  let g6 = v(gate6)
  let g7 = v(gate7)
  let g8 = v(gate8)
  let period = time * 0 + 1 / 1.28e9
  let restart_at = time * 0 + restart
  let stop_at = time * 0 + restart - 20e-6 - 0.5 / 1.28e9
  wrdata recover_stop_{$level}.txt vdd run running ph1 ph3 g1 g2 g3 g4 g5 g6 g7 g8 period restart_at stop_at
  destroy all
end
.endc
