* Switch-gate gaps at the switch's own turn-on level

.param fclk=1.28e9 t_run=2n t_clock=0.5n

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

* Turn-on level: the gate voltage at which one switch of a third bank, its
* source at VB and its drain 50 mV above, carries 100 nA times W/L (160 uA
* for 240 um by 0.15 um). The other three switches stay off.
VTOND tond 0 0.35
VTONG tong 0 0
XSWT tond tong 0 0 0 vb vb vb vb 0 swbank

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find the turn-on level
dc VTONG 0.5 1.4 5m
let drain = -i(vtond)
meas dc turn_on_v when drain=160u
if turn_on_v < 0.5
  echo clkgen_mc: no turn-on level found
  quit 1
end
set turn_on = $&turn_on_v
destroy all

* run one start
save v(run) v(gate1) v(gate2) v(gate3) v(gate4) v(gate5) v(gate6) v(gate7) v(gate8)
tran 4p 20n 0 4p
let tran_points = length(time)
echo tran_points = $&tran_points
let run = v(run)
let g1 = v(gate1)
let g2 = v(gate2)
let g3 = v(gate3)
let g4 = v(gate4)
let g5 = v(gate5)
let g6 = v(gate6)
let g7 = v(gate7)
let g8 = v(gate8)
let turn_on = v(gate1) * 0 + $turn_on
wrdata clkgen_mc.txt run g1 g2 g3 g4 g5 g6 g7 g8 turn_on
.endc
