* Clock generator and switch-gate drivers

* Run rises at t_run plus offset. Clock_high and t_clock set where CLK4X
* starts and the level it waits at.
.param fclk=1.28e9 offset=0 t_run=4n t_clock=1n clock_high=0

* Tighten the step control. The late-start case can only bound its step by
* 10 ns through its 20 us wait, and with the default tolerances it then steps
* through the gate edges coarsely enough to read them about 10 ps slow.
.options trtol=1 reltol=1e-4

* separate supplies, so the clock generator and the drivers are measured apart
VDDC vddc 0 {vdd}
VDDD vddd 0 {vdd}
VB vb 0 0.3

* CLK4X through 50 ohm with 50 ps edges
VCLK clksrc 0 pulse({vdd*clock_high} {vdd*(1-clock_high)} {t_clock} 50p 50p {0.5/fclk-50p} {1/fclk})
RCLK clksrc clk4x 50

* run from a logic-cell output
VRUN runsrc 0 pwl(0 0 {t_run+offset} 0 {t_run+offset+100p} {vdd})
RRUN runsrc run 1k

XCLK clk4x run ph1 ph2 ph3 ph4 running vddc 0 clkgen
XDRV1 ph1 g1 vddd 0 drv
XDRV2 ph2 g2 vddd 0 drv
XDRV3 ph3 g3 vddd 0 drv
XDRV4 ph4 g4 vddd 0 drv
XDRV5 ph1 g5 vddd 0 drv
XDRV6 ph2 g6 vddd 0 drv
XDRV7 ph3 g7 vddd 0 drv
XDRV8 ph4 g8 vddd 0 drv

* Both banks load the gates through their wires, with their RF and baseband
* nodes at VB as in the running filter. The gates are read at the bank's pins
* (gate1 to gate8), at the far end of each gate path.
XW1 vb d1 vb vb vb vb s11 s12 s13 s14 g1 g2 g3 g4 gate1 gate2 gate3 gate4 swbank_wires
XSW1 d1 gate1 gate2 gate3 gate4 s11 s12 s13 s14 0 swbank
XW2 vb d2 vb vb vb vb s21 s22 s23 s24 g5 g6 g7 g8 gate5 gate6 gate7 gate8 swbank_wires
XSW2 d2 gate5 gate6 gate7 gate8 s21 s22 s23 s24 0 swbank

* wire loads, each gate route on its driver's output
CPH1 ph1 0 40f
CPH2 ph2 0 40f
CPH3 ph3 0 40f
CPH4 ph4 0 40f
CG1 g1 0 25f
CG2 g2 0 25f
CG3 g3 0 25f
CG4 g4 0 25f
CG5 g5 0 25f
CG6 g6 0 25f
CG7 g7 0 25f
CG8 g8 0 25f
CRUN running 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddc) v(run) v(running) v(gate1) v(gate2) v(gate3) v(gate4) v(gate5) v(gate6) v(gate7) v(gate8) i(vddc) i(vddd)

* step run across one CLK4X period
let index = 0
while index < 8
  let shift = index / 1.28e9 / 8
  alterparam offset = $&shift
  reset
  echo clkgen: run at offset $&shift s
  * The first start also gives the power over its last eight output periods,
  * so it runs to 36 ns; the others stop after four whole periods.
  let stop = 21e-9
  if index = 0
    let stop = 36e-9
  end
  tran 4p $&stop 0 4p
  let tran_points = length(time)
  echo tran_points_$&index = $&tran_points
  let run = v(run)
  let g1 = v(gate1)
  let g2 = v(gate2)
  let g3 = v(gate3)
  let g4 = v(gate4)
  let g5 = v(gate5)
  let g6 = v(gate6)
  let g7 = v(gate7)
  let g8 = v(gate8)
  wrdata clkgen_{$&index}.txt run g1 g2 g3 g4 g5 g6 g7 g8

  * time running, power over the last eight output periods, current before run
  if index = 0
    meas tran running_at when v(running)=0.9 rise=1
    meas tran supply avg v(vddc) from=11n to=36n
    meas tran clock_current avg i(vddc) from=11n to=36n
    meas tran driver_current avg i(vddd) from=11n to=36n
    meas tran runlow_current avg i(vddc) from=1.5n to=3.5n
    let running_ns = (running_at - 4e-9) * 1e9
    let clkgen_power_mw = -clock_current * supply * 1e3
    let drv_power_mw = -driver_current * supply * 1e3
    let runlow_clock_ua = -runlow_current * 1e6
    echo running_ns = $&running_ns
    echo clkgen_power_mw = $&clkgen_power_mw
    echo drv_power_mw = $&drv_power_mw
    echo runlow_clock_ua = $&runlow_clock_ua
  end
  destroy all
  let index = index + 1
end

* Raise run at 1 us while CLK4X is stopped high, and start CLK4X 20 us later.
alterparam offset = 0
alterparam t_run = 1u
alterparam t_clock = 21u
alterparam clock_high = 1
reset
echo clkgen: run while CLK4X is stopped
tran 2p 21.04u 0 10n
let tran_points = length(time)
echo tran_points_late = $&tran_points
let run = v(run)
let g1 = v(gate1)
let g2 = v(gate2)
let g3 = v(gate3)
let g4 = v(gate4)
let g5 = v(gate5)
let g6 = v(gate6)
let g7 = v(gate7)
let g8 = v(gate8)
wrdata clkgen_8.txt run g1 g2 g3 g4 g5 g6 g7 g8
meas tran stopped_current avg i(vddc) from=0.5u to=0.99u
meas tran stopped_driver avg i(vddd) from=0.5u to=0.99u
meas tran waiting_current avg i(vddc) from=10u to=20u
let stopped_ua = -(stopped_current + stopped_driver) * 1e6
let waiting_ua = -waiting_current * 1e6
echo stopped_ua = $&stopped_ua
echo waiting_clock_ua = $&waiting_ua
.endc
