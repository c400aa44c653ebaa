* Whole-macro test rig

.include ../ip/meinpathfilter.spice

* defaults, set again by each bench after this file
.param fc=180e6 offset=50e6 tone_lo=1 tone_mid=1 tone_hi=1
.param t_en=20n t_off=1 c4_pulses=0 c40_pulses=0 c4_stop_high=0

* supply and control
VDD vdd 0 {vdd}
VRST rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
VEN en 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd} {t_off} {vdd} {t_off+100p} 0)

* Drive the clocks through 50 ohm, CLK4X with 50 ps edges. A pulse count
* other than 0 stops a clock after that many cycles, CLK4X low or high.
VC4 c4src 0 pulse({vdd*c4_stop_high} {vdd*(1-c4_stop_high)} 1n 50p 50p {1/(8*fc)-50p} {1/(4*fc)} {c4_pulses})
RC4 c4src clk4x 50
VC40 c40src 0 pulse(0 {vdd} 3n 200p 200p 12.3n 25n {c40_pulses})
RC40 c40src clk40 50

* tones from a 50 ohm source, 63.2 mV of EMF for -20 dBm available
.param a_tone=63.25m
VT1 e1 0 dc 0 sin(0 {a_tone*tone_lo} {fc-offset} 0 0 0)
VT2 e2 e1 dc 0 sin(0 {a_tone*tone_mid} {fc} 0 0 60)
VT3 vemf e2 dc 0 sin(0 {a_tone*tone_hi} {fc+offset} 0 0 140)
RS vemf rf_in 50

* LNA input as the load
RL rf_out 0 50
CL rf_out 0 1p

* Ground the macro's pin through r_ground and l_ground, which leave the RF
* ground ideal by default. The ground-pin case sets them (Design review,
* R27) while the ports keep the ideal ground. A zero resistor draws an
* ngspice warning, so the default is 1 uohm.
.param r_ground=1u l_ground=0
RGND vss_pin ground_mid {r_ground}
LGND ground_mid 0 {l_ground}

XDUT rf_in rf_out clk4x clk40 en rst_n ready vdd vss_pin meinpathfilter fc={fc}
