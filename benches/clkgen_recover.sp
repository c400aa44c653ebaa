* Divider recovery from wrong ring states

.include recover_rig.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddc) v(run) v(running) v(ph1) v(ph3) v(gate1) v(gate2) v(gate3) v(gate4) v(gate5) v(gate6) v(gate7) v(gate8)

* Start the ring from 0101, 0000 and 1101: stop CLK4X low after 16 cycles,
* force the pattern, and run 20 cycles after a 3 ns pause.
compose ring1s values 0 0 1
compose ring2s values 1 0 1
compose ring3s values 0 0 0
compose ring4s values 1 0 1
let index = 0
while index < 3
  let bit1 = ring1s[index]
  let bit2 = ring2s[index]
  let bit3 = ring3s[index]
  let bit4 = ring4s[index]
  alterparam force = 1
  alterparam ring1 = $&bit1
  alterparam ring2 = $&bit2
  alterparam ring3 = $&bit3
  alterparam ring4 = $&bit4
  reset
  echo clkgen_recover: ring forced to $&bit1$&bit2$&bit3$&bit4
  let restart = 1e-9 + 16 / 1.28e9 + 3e-9
  let stop = restart + 20 / 1.28e9
  tran 4p $&stop 0 4p
  let tran_points = length(time)
  echo tran_points_start_$&index = $&tran_points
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
  let stop_at = time * 0 + restart - 3e-9 - 0.5 / 1.28e9
  wrdata recover_start_{$&index}.txt vdd run running ph1 ph3 g1 g2 g3 g4 g5 g6 g7 g8 period restart_at stop_at
  destroy all
  let index = index + 1
end

* Run CLK4X without a stop at 400 MHz, the lowest clock, where the watched
* phases come furthest apart.
alterparam force = 0
alterparam fclk = 400e6
alterparam stop_cycles = 0
alterparam pause = 1
alterparam stop_high = 0
reset
echo clkgen_recover: CLK4X at 400 MHz
tran 4p 80n 0 100p
let tran_points = length(time)
echo tran_points_slow = $&tran_points
let vdd = v(vddc)
let run = v(run)
let running = v(running)
wrdata recover_slow.txt vdd run running
.endc
