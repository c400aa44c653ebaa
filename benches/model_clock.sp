* Switch-gate waveforms for the filter model

.param fclk=1.28e9 t_run=2n t_clock=0.5n

* Tighten the step control as the clock generator bench does, so the gate
* edges are read at the same resolution.
.options trtol=1 reltol=1e-4

VDD vdd 0 {vdd}
VB vb 0 0.3

* CLK4X through 50 ohm with 50 ps edges
VCLK clksrc 0 pulse(0 {vdd} {t_clock} 50p 50p {0.5/fclk-50p} {1/fclk})
RCLK clksrc clk4x 50

* run from a logic-cell output
VRUN runsrc 0 pwl(0 0 {t_run} 0 {t_run+100p} {vdd})
RRUN runsrc run 1k

XCLK clk4x run ph1 ph2 ph3 ph4 running vdd 0 clkgen
XDRV1 ph1 g1 vdd 0 drv
XDRV2 ph2 g2 vdd 0 drv
XDRV3 ph3 g3 vdd 0 drv
XDRV4 ph4 g4 vdd 0 drv
XDRV5 ph1 g5 vdd 0 drv
XDRV6 ph2 g6 vdd 0 drv
XDRV7 ph3 g7 vdd 0 drv
XDRV8 ph4 g8 vdd 0 drv

* Load the gates through both banks' wires, RF and baseband nodes at VB,
* and read them at the bank's pins, behind the gate path.
XW1 vb d1 vb vb vb vb s11 s12 s13 s14 g1 g2 g3 g4 gate1 gate2 gate3 gate4 swbank_wires
XSW1 d1 gate1 gate2 gate3 gate4 s11 s12 s13 s14 0 swbank
XW2 vb d2 vb vb vb vb s21 s22 s23 s24 g5 g6 g7 g8 gate5 gate6 gate7 gate8 swbank_wires
XSW2 d2 gate5 gate6 gate7 gate8 s21 s22 s23 s24 0 swbank

* wire loads, as in the clock generator bench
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
save v(clk4x) v(gate1) v(gate2) v(gate3) v(gate4) v(gate5) v(gate6) v(gate7) v(gate8)

* The first phase rises about 2.2 ns after run at 1.28 GHz, and the second
* output period after it ends before 13 ns.
echo model_clock: CLK4X at 1.28 GHz
tran 5p 13n 0 5p
let tran_points = length(time)
echo tran_points_1280 = $&tran_points
let clk4x = v(clk4x)
let g1 = v(gate1)
let g2 = v(gate2)
let g3 = v(gate3)
let g4 = v(gate4)
let g5 = v(gate5)
let g6 = v(gate6)
let g7 = v(gate7)
let g8 = v(gate8)
wrdata gates_1280.txt clk4x g1 g2 g3 g4 g5 g6 g7 g8
destroy all

* At 400 MHz the first phase rises about 6.5 ns after run, and the second
* output period after it ends before 30.5 ns. The gates are flat between
* edges, so the step may grow to 20 ps there.
echo model_clock: CLK4X at 400 MHz
alterparam fclk = 400e6
reset
tran 5p 30.5n 0 20p
let tran_points = length(time)
echo tran_points_400 = $&tran_points
let clk4x = v(clk4x)
let g1 = v(gate1)
let g2 = v(gate2)
let g3 = v(gate3)
let g4 = v(gate4)
let g5 = v(gate5)
let g6 = v(gate6)
let g7 = v(gate7)
let g8 = v(gate8)
wrdata gates_400.txt clk4x g1 g2 g3 g4 g5 g6 g7 g8
.endc
