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

* both banks load the gates, RF and baseband nodes at VB
XSW1 vb g1 g2 g3 g4 vb vb vb vb 0 swbank
XSW2 vb g5 g6 g7 g8 vb vb vb vb 0 swbank

* wire loads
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
save v(run) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8)
tran 4p 20n 0 4p
let tran_points = length(time)
echo tran_points = $&tran_points
let run = v(run)
let g1 = v(g1)
let g2 = v(g2)
let g3 = v(g3)
let g4 = v(g4)
let g5 = v(g5)
let g6 = v(g6)
let g7 = v(g7)
let g8 = v(g8)
let turn_on = v(g1) * 0 + $turn_on
wrdata clkgen_mc.txt run g1 g2 g3 g4 g5 g6 g7 g8 turn_on
.endc
