* Clock generator rig for the recovery benches

* CLK4X starts at t_clock and stops after stop_cycles cycles, low or high,
* and starts again after the pause. Run rises at t_run and stays high.
.param fclk=1.28e9 t_run=4n t_clock=1n stop_cycles=16 pause=3n stop_high=0
.param t_restart={t_clock+stop_cycles/fclk+pause}

* Ring pattern q1..q4 that the bench forces during the pause, and the window
.param force=0 ring1=0 ring2=1 ring3=0 ring4=1
.param t_force={t_clock+stop_cycles/fclk+0.5n}

* Tighten the step control as in the clkgen bench. The running clock bounds
* the step by its own edges. The 20 us pauses bound it by 1 ns, because the
* stopped ring keeps changing state as its dynamic nodes leak, and with 10 ns
* steps the solver flipped a held retimer latch at ff_hot.
.options trtol=1 reltol=1e-4

* separate supplies, as in the clkgen bench
VDDC vddc 0 {vdd}
VDDD vddd 0 {vdd}
VB vb 0 0.3

* CLK4X through 50 ohm with 50 ps edges, from two sources in series. The
* first stops after stop_cycles cycles and the second restarts the clock.
VCLKA clkstop 0 pulse({vdd*stop_high} {vdd*(1-stop_high)} {t_clock} 50p 50p {0.5/fclk-50p} {1/fclk} {stop_cycles})
VCLKB clksrc clkstop pulse(0 {vdd*(1-2*stop_high)} {t_restart} 50p 50p {0.5/fclk-50p} {1/fclk})
RCLK clksrc clk4x 50

* run from a logic-cell output
VRUN runsrc 0 pwl(0 0 {t_run} 0 {t_run+100p} {vdd})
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
* Load the gates through each bank's wires and count the phases at the
* bank's pins, as the clkgen bench reads them.
XW1 vb d1 vb vb vb vb s11 s12 s13 s14 g1 g2 g3 g4 gate1 gate2 gate3 gate4 swbank_wires
XSW1 d1 gate1 gate2 gate3 gate4 s11 s12 s13 s14 0 swbank
XW2 vb d2 vb vb vb vb s21 s22 s23 s24 g5 g6 g7 g8 gate5 gate6 gate7 gate8 swbank_wires
XSW2 d2 gate5 gate6 gate7 gate8 s21 s22 s23 s24 0 swbank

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

* Force the ring outputs through bench switches for 1.5 ns while CLK4X is
* stopped low. The flops leave their outputs floating then, so the forced
* pattern is what the ring holds at the restart.
.model forcing sw vt={vdd/2} vh=0 ron=100 roff=1e12
VFORCE force_on 0 pwl(0 0 {t_force} 0 {t_force+100p} {vdd*force} {t_force+1.5n} {vdd*force} {t_force+1.6n} 0)
VRING1 level1 0 {vdd*ring1}
VRING2 level2 0 {vdd*ring2}
VRING3 level3 0 {vdd*ring3}
VRING4 level4 0 {vdd*ring4}
SRING1 xclk.q1 level1 force_on 0 forcing
SRING2 xclk.q2 level2 force_on 0 forcing
SRING3 xclk.q3 level3 force_on 0 forcing
SRING4 xclk.q4 level4 force_on 0 forcing
