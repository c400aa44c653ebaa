* Four-phase clock generator

* Inverting TSPC flop, stores on CK rising
.subckt clkgen_tspc D CK QN VDD VSS
* input stage, open while CK is low
XP1 pull D VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, so front rises about as fast as it falls
XP2 front CK pull VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XP1
XN1 front D VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* precharged stage
XP3 middle CK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges well within half a period
XN2 middle front foot VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles middle within half a period at ss_cold and 1.736 GHz
XN3 foot CK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN2

* output stage
XP4 QN middle VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two decoder inputs and the next flop
XN4 QN CK tail VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, about as strong as XP4
XN5 tail middle VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN4
.ends clkgen_tspc

* Set-only static latch, cleared while RUN is low
.subckt clkgen_latch SET1 SET2 RUN OUT OUT_N VDD VSS
XN1 OUT_N SET1 stack VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the stack overpowers the keeper pfet
XN2 stack SET2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN1
XP1 OUT_N RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overpowers the keeper nfet
XP2 OUT OUT_N VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load
XN3 OUT OUT_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP3 OUT_N OUT VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XN4 OUT_N OUT VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
.ends clkgen_latch

* Static master-slave flop on CK rising, output held low while RESET is high
.subckt clkgen_retimer D CK CK_N RESET Q SUPPLY VDD VSS
* master, open while CK is low
XN1 master CK_N D VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the master only has to settle within half a period
XP1 master CK D VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the decoder's high level to the rail
XP2 master_n master SUPPLY VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the slave through the slave gate
XN2 master_n master VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP2
XP3 master_hold_p master_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XP4 master CK_N master_hold_p VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP3
XN3 master CK master_hold_n VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP3
XN4 master_hold_n master_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP3

* slave, open while CK is high
XN5 slave CK master_n VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a pair, so both slave edges start at the clock edge
XP5 slave CK_N master_n VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XN5
XP6 slave_hold_p output_n VDD VDD sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, high threshold because it is off in power-down
XP7 slave CK slave_hold_p VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP6
XN6 slave CK_N slave_hold_n VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP6
XN7 slave_hold_n output_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP6
XN8 slave RESET VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ beats the stacked keeper pfet

* Drive the phase in two inverters. The rise comes through the high-threshold
* header and the fall through XP8, so both edges carry one high-threshold
* pull-up and follow the driver's last stage over the corners.
XP8 output_n slave VDD VDD sky130_fd_pr__pfet_01v8_hvt l=0.15 w=3.25 nf=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 $ sets the fall against the rise, equal within 6 ps at tt
XN9 output_n slave VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a quarter of the last stage
XP9 Q output_n SUPPLY VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10.5 nf=2 ad=1.5225 as=3.045 pd=11.08 ps=22.16 $ two driver inputs and 40 fF of wire, trimmed against XN10 for the gap between adjacent gates
XN10 Q output_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP9
.ends clkgen_retimer

.subckt clkgen CLK4X RUN PH1 PH2 PH3 PH4 RUNNING VDD VSS

* Buffer CLK4X
XP1 clock_n CLK4X VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drives the clock gate and three latches
XN1 clock_n CLK4X VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XP1
XP2 clock clock_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two latches and the NAND of the clock gate
XN2 clock clock_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP2

* Retime run in two flops on the rising CLK4X edge
XMASTER1 RUN clock_n RUN master1 master1_n VDD VSS clkgen_latch
XSLAVE1 master1 clock RUN first first_n VDD VSS clkgen_latch
XMASTER2 first clock_n RUN master2 master2_n VDD VSS clkgen_latch
XSLAVE2 master2 clock RUN second second_n VDD VSS clkgen_latch

* Enable the clock gate while CLK4X is low after second is set, so the first
* clock pulse is whole
XENABLE second clock_n RUN enable enable_n VDD VSS clkgen_latch

* Gate the clock for the ring and the retimers. Ring_clock comes from clock_n
* and ring_clock_n from clock, one stage later, so the NOR is sized slow and
* the NAND fast to make both cross at about the same time.
XP3 ring_pull enable_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ stacked pair drives 16 ring and 16 retimer clock gates
XP4 ring_clock clock_n ring_pull VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as XP3
XN3 ring_clock clock_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ falls while CLK4X is low, no hurry
XN4 ring_clock enable_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the clock low in reset
XP5 ring_clock_n clock VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rises while CLK4X is low
XP6 ring_clock_n enable VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the clock high in reset
XN5 ring_clock_n clock ring_stack VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stacked pair, falls within 20 ps of ring_clock rising
XN6 ring_stack enable VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XN5

* Divide by four in a ring of four inverting flops. It is held at q1..q4 =
* 0110, the state of phase 1, and steps 1100, 1001, 0011. The first flop takes
* the inverse of q2 in place of q4, which is the same bit in those four states.
* Flops 1 and 2 then form a two-bit Johnson counter that has no other cycle,
* and flops 3 and 4 copy it, so any pattern left by a CLK4X pause is flushed
* within two ring clocks (Design review, R26).
XP25 q2_n q2 VDD VDD sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, high threshold because it is off in power-down
XN27 q2_n q2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flop input
XFLOP1 q2_n ring_clock q1 VDD VSS clkgen_tspc
XFLOP2 q1 ring_clock q2 VDD VSS clkgen_tspc
XFLOP3 q2 ring_clock q3 VDD VSS clkgen_tspc
XFLOP4 q3 ring_clock q4 VDD VSS clkgen_tspc

* Load q4 as the first flop's input did, so the ring's activity on the ring
* clock, which the retimers share, stays as it was and the gaps hold.
XP35 VDD q4 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XP1 of clkgen_tspc
XN37 VSS q4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XN1 of clkgen_tspc

* Hold the ring in reset
XN7 q1 enable_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, nothing drives q1 while the ring clock is low
XP7 q2 enable VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XN7
XP8 q3 enable VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XN7
XN8 q4 enable_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XN7

* Decode each phase as the NAND of the two ring outputs that are high in it
* and of second, which holds every decoder output high in reset. A retimer
* passes its phase one period after the ring reaches it, so the held state
* makes phase 1 the first phase out.
XP9 phase1_n q2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one retimer input
XP10 phase1_n q3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XP9
XP11 phase1_n second VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed
XN9 phase1_n q2 phase1_stack VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of three, settles within a period at ss
XN10 phase1_stack q3 phase1_foot VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN9
XN11 phase1_foot second VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN9

XP12 phase2_n q1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XP9
XP13 phase2_n q2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XP9
XP14 phase2_n second VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP11
XN12 phase2_n q1 phase2_stack VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN9
XN13 phase2_stack q2 phase2_foot VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN9
XN14 phase2_foot second VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN9

XP15 phase3_n q4 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XP9
XP16 phase3_n q1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XP9
XP17 phase3_n second VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP11
XN15 phase3_n q4 phase3_stack VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN9
XN16 phase3_stack q1 phase3_foot VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN9
XN17 phase3_foot second VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN9

XP18 phase4_n q3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XP9
XP19 phase4_n q4 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XP9
XP20 phase4_n second VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP11
XN18 phase4_n q3 phase4_stack VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN9
XN19 phase4_stack q4 phase4_foot VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN9
XN20 phase4_foot second VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN9

* Feed the retimers' pull-ups that are off in reset through one
* high-threshold header, so their leakage stays out of the power-down
* current. The header opens with second, a period before the first clock, so
* the masters settle in time. Only one phase rises at a time, so it is shared.
XP21 retimer_supply second_n VDD VDD sky130_fd_pr__pfet_01v8_hvt l=0.15 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ wide enough to add little to each rise at ss_cold

* Retime each phase
XRETIME1 phase1_n ring_clock ring_clock_n enable_n PH1 retimer_supply VDD VSS clkgen_retimer
XRETIME2 phase2_n ring_clock ring_clock_n enable_n PH2 retimer_supply VDD VSS clkgen_retimer
XRETIME3 phase3_n ring_clock ring_clock_n enable_n PH3 retimer_supply VDD VSS clkgen_retimer
XRETIME4 phase4_n ring_clock ring_clock_n enable_n PH4 retimer_supply VDD VSS clkgen_retimer

* Watch phases 1 and 3. Each discharges its node through the device that
* balances the set device's load on PH4, and a weak pull-up charges the node
* back. A CLK4X pause leaves at least one of the two phases low, so its node
* rises and stale_n falls.
XN21 seen1_n PH1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XN24, discharges the node within a phase at ss_cold
XN22 VSS PH2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XN24
XN23 seen3_n PH3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XN21
XP26 seen1_n VSS seen1_pull VDD sky130_fd_pr__pfet_01v8 l=16 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, two in series
XP27 seen1_pull VSS VDD VDD sky130_fd_pr__pfet_01v8 l=16 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP26
XP28 seen3_n VSS seen3_pull VDD sky130_fd_pr__pfet_01v8 l=16 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP26
XP29 seen3_pull VSS VDD VDD sky130_fd_pr__pfet_01v8 l=16 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP26
XP30 VDD seen1_n VDD VDD sky130_fd_pr__pfet_01v8 l=1.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, inverted while the node is low
XP31 VDD seen3_n VDD VDD sky130_fd_pr__pfet_01v8 l=1.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XP30

* Flag a missing phase
XP32 stale_pull seen1_n VDD VDD sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ high threshold because it is off in power-down
XP33 stale_n seen3_n stale_pull VDD sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XP32
XN32 stale_n seen1_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XN33 stale_n seen3_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Set running on a phase 4 while both watched phases are fresh and the ring
* holds the state of phase 1 (q2 and q3 high). After a pause, the phases that
* come out before the ring is legal can then never set it.
XN24 running_n PH4 running_set VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on PH4, the stack still beats the keeper
XN34 running_set stale_n running_fresh VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so q2 and q3 carry little more load
XN35 running_fresh q2 running_legal VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XN34
XN36 running_legal q3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XN34
XP22 running_n RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overpowers the keeper nfet
XP34 running_n stale_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ overpowers the keeper nfet at ss_cold, off whenever the set stack is on
XP23 RUNNING running_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one logic input
XN25 RUNNING running_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP24 running_n RUNNING VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XN26 running_n RUNNING VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
.ends clkgen
