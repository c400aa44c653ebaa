* Four-phase clock generator

* Inverting TSPC flop, stores on CK rising
.subckt clkgen_tspc D CK QN VDD VSS
* input stage, open while CK is low
XP1 pull D VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, so front rises about as fast as it falls
XP2 front CK pull VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XP1
XN1 front D VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* precharged stage
XP3 middle CK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges well within half a period
XN2 middle front foot VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast discharge keeps the dip on a steady high output short
XN3 foot CK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XN2

* output stage
XP4 QN middle VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two decoders and the next flop
XN4 QN CK tail VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, as strong as XP4
XN5 tail middle VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XN4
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

.subckt clkgen CLK4X RUN PH1 PH2 PH3 PH4 RUNNING VDD VSS

* input buffer
XP1 clock_n CLK4X VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the 50 ohm line
XN1 clock_n CLK4X VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP1
XP2 clock clock_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drives the ring clock gate and two latches
XN2 clock clock_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XP2

* retime run in two flops on the rising CLK4X edge
XMASTER1 RUN clock_n RUN master1 master1_n VDD VSS clkgen_latch
XSLAVE1 master1 clock RUN first first_n VDD VSS clkgen_latch
XMASTER2 first clock_n RUN master2 master2_n VDD VSS clkgen_latch
XSLAVE2 master2 clock RUN second second_n VDD VSS clkgen_latch

* Gate phases 1 to 3 with raw run and the retimed run. The reset state of the
* ring decodes phase 4, so phase 4 has its own gate, set by a latch on q1,
* which rises two steps before phase 4 is due. Phase 1 is then the first phase
* out, whole.
XP3 enable_n RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ raises the four headers' gates within a gate delay of run falling
XP4 enable_n second VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP3
XN3 enable_n RUN enable_stack VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls half a period before the first step
XN4 enable_stack second VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XN3

XENABLE4 q1 second RUN enabled4 enabled4_n VDD VSS clkgen_latch
XP24 enable4_n RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP3
XP25 enable4_n enabled4 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP3
XN27 enable4_n RUN enable4_stack VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XN3
XN28 enable4_stack enabled4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XN3

* Clock the ring on the falling CLK4X edge and hold its clock low until the
* second retiming flop is set.
XP20 ring_pull second_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ stacked pair drives 16 clock gates
XP21 ring_clock clock ring_pull VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as XP20
XN20 ring_clock clock VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ falls while CLK4X is high, no hurry
XN21 ring_clock second_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the ring clock low in reset

* divide by four in a ring of four inverting flops
* The ring is a Johnson counter whose complements come from their own flops,
* so q1..q4 have matched delays. It is reset to q1..q4 = 0011, the state of
* phase 4, and steps 0110, 1100, 1001.
XFLOP1 q4 ring_clock q1 VDD VSS clkgen_tspc
XFLOP2 q1 ring_clock q2 VDD VSS clkgen_tspc
XFLOP3 q2 ring_clock q3 VDD VSS clkgen_tspc
XFLOP4 q3 ring_clock q4 VDD VSS clkgen_tspc

* hold the ring outputs in reset
XN22 q1 second_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, nothing drives q1 while the ring clock is low
XN23 q2 second_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XN22
XP22 q3 second VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XN22
XP23 q4 second VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XN22

* load q2, q3 and q4 as the phase 4 latch loads q1
XN24 VSS q2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the latch's set device
XN25 VSS q3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN24
XN26 VSS q4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN24

* Decode each phase as the NOR of two ring outputs. A phase starts on a falling
* ring output, one TSPC stage after the ring clock, and ends on a rising one,
* two stages after it. The pfet stack is sized slow enough to take up that
* stage, so adjacent phases meet with a small gap at the switch gates.
XP14 phase1_supply enable_n VDD VDD sky130_fd_pr__pfet_01v8_hvt l=0.15 w=18 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ a header for each phase keeps the four rises alike, high threshold for power-down leakage and a later rise at ff
XP6 phase1_stack q1 phase1_supply VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8.5 nf=2 ad=1.2325 as=2.465 pd=9.08 ps=18.16 $ stacked pair, two driver inputs and 40 fF of wire
XP7 PH1 q4 phase1_stack VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8.5 nf=2 ad=1.2325 as=2.465 pd=9.08 ps=18.16 $ as XP6, the starting input next to the output
XN5 PH1 q1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ends the phase
XN6 PH1 q4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XN5
XN7 PH1 enable_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls an open phase low within a gate delay of run falling

XP15 phase2_supply enable_n VDD VDD sky130_fd_pr__pfet_01v8_hvt l=0.15 w=18 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ as XP14
XP8 phase2_stack q4 phase2_supply VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8.5 nf=2 ad=1.2325 as=2.465 pd=9.08 ps=18.16 $ as XP6
XP9 PH2 q3 phase2_stack VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8.5 nf=2 ad=1.2325 as=2.465 pd=9.08 ps=18.16 $ as XP7
XN8 PH2 q4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XN5
XN9 PH2 q3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XN5
XN10 PH2 enable_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XN7

XP16 phase3_supply enable_n VDD VDD sky130_fd_pr__pfet_01v8_hvt l=0.15 w=18 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ as XP14
XP10 phase3_stack q3 phase3_supply VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8.5 nf=2 ad=1.2325 as=2.465 pd=9.08 ps=18.16 $ as XP6
XP11 PH3 q2 phase3_stack VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8.5 nf=2 ad=1.2325 as=2.465 pd=9.08 ps=18.16 $ as XP7
XN11 PH3 q3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XN5
XN12 PH3 q2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XN5
XN13 PH3 enable_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XN7

XP17 phase4_supply enable4_n VDD VDD sky130_fd_pr__pfet_01v8_hvt l=0.15 w=18 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ as XP14
XP12 phase4_stack q2 phase4_supply VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8.5 nf=2 ad=1.2325 as=2.465 pd=9.08 ps=18.16 $ as XP6
XP13 PH4 q1 phase4_stack VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8.5 nf=2 ad=1.2325 as=2.465 pd=9.08 ps=18.16 $ as XP7
XN14 PH4 q2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XN5
XN15 PH4 q1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XN5
XN16 PH4 enable4_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XN7

* Set running in phase 4 of the first cycle, when the ring is back in its
* reset state, and clear it with raw run.
XN29 running_n PH4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on PH4, still beats the keeper
XP28 running_n RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overpowers the keeper nfet
XP29 RUNNING running_n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one logic input
XN30 RUNNING running_n VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP30 running_n RUNNING VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XN31 running_n RUNNING VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
.ends clkgen
