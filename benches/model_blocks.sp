* Switch bank and passives for the filter model

* The model bench puts the corner's header, the listed cells, the top level
* and the route resistors (routes.inc) ahead of this deck.
.include routes.inc

VB vb 0 0.3
VON on 0 {vdd}
VOFF off 0 0
VGATE gate 0 0

* path resistance with the generated wires, as in the bank's own bench
IA1 0 a1 1m
XW1 a1 d1 vb vb vb vb s11 s12 s13 s14 on off off off k11 k12 k13 k14 swbank_wires
XS1 d1 k11 k12 k13 k14 s11 s12 s13 s14 0 swbank
IA2 0 a2 1m
XW2 a2 d2 vb vb vb vb s21 s22 s23 s24 off on off off k21 k22 k23 k24 swbank_wires
XS2 d2 k21 k22 k23 k24 s21 s22 s23 s24 0 swbank
IA3 0 a3 1m
XW3 a3 d3 vb vb vb vb s31 s32 s33 s34 off off on off k31 k32 k33 k34 swbank_wires
XS3 d3 k31 k32 k33 k34 s31 s32 s33 s34 0 swbank
IA4 0 a4 1m
XW4 a4 d4 vb vb vb vb s41 s42 s43 s44 off off off on k41 k42 k43 k44 swbank_wires
XS4 d4 k41 k42 k43 k44 s41 s42 s43 s44 0 swbank

* wires alone, the drain strap and each source group carrying 1 mA
IWD 0 wd 1m
IWS1 0 ws1 1m
IWS2 0 ws2 1m
IWS3 0 ws3 1m
IWS4 0 ws4 1m
XWA wd vb vb vb vb vb ws1 ws2 ws3 ws4 off off off off kw1 kw2 kw3 kw4 swbank_wires

* Conductance against gate voltage. Each switch has its source at VB and its
* drain 5 mV above and below, so the difference gives the slope at zero bias.
VP1 p1 0 0.305
VN1 n1 0 0.295
XGP1 p1 gate off off off vb vb vb vb 0 swbank
XGN1 n1 gate off off off vb vb vb vb 0 swbank
VP2 p2 0 0.305
VN2 n2 0 0.295
XGP2 p2 off gate off off vb vb vb vb 0 swbank
XGN2 n2 off gate off off vb vb vb vb 0 swbank
VP3 p3 0 0.305
VN3 n3 0 0.295
XGP3 p3 off off gate off vb vb vb vb 0 swbank
XGN3 n3 off off gate off vb vb vb vb 0 swbank
VP4 p4 0 0.305
VN4 n4 0 0.295
XGP4 p4 off off off gate vb vb vb vb 0 swbank
XGN4 n4 off off off gate vb vb vb vb 0 swbank

* capacitance at A, every switch off and then one on, baseband nodes held
VCA0 ca0 0 dc 0.3 ac 1
XC0 ca0 off off off off vb vb vb vb 0 swbank
VCA1 ca1 0 dc 0.3 ac 1
XC1 ca1 on off off off vb vb vb vb 0 swbank
VCA2 ca2 0 dc 0.3 ac 1
XC2 ca2 off on off off vb vb vb vb 0 swbank
VCA3 ca3 0 dc 0.3 ac 1
XC3 ca3 off off on off vb vb vb vb 0 swbank
VCA4 ca4 0 dc 0.3 ac 1
XC4 ca4 off off off on vb vb vb vb 0 swbank

* capacitance at each baseband node, every switch off, A held
VCB1 cb1 0 dc 0.3 ac 1
XB1 vb off off off off cb1 vb vb vb 0 swbank
VCB2 cb2 0 dc 0.3 ac 1
XB2 vb off off off off vb cb2 vb vb 0 swbank
VCB3 cb3 0 dc 0.3 ac 1
XB3 vb off off off off vb vb cb3 vb 0 swbank
VCB4 cb4 0 dc 0.3 ac 1
XB4 vb off off off off vb vb vb cb4 0 swbank

* baseband capacitors of one bank, as the top level sizes them
VBB1 bb1 0 dc 0.3 ac 1
VBB2 bb2 0 dc 0.3 ac 1
VBB3 bb3 0 dc 0.3 ac 1
VBB4 bb4 0 dc 0.3 ac 1
XBB bb1 bb2 bb3 bb4 0 bbcap units={cbb_units}

* DC block, driven from the port and then from the node
VDP dport 0 dc 0 ac 1
VDPN dportn 0 0
XDP dport dportn dcblk
VDN dnode 0 dc 0 ac 1
VDNP dnodep 0 0
XDN dnodep dnode dcblk

* coil at each centre, so its series resistance follows fc
VL1 l1 0 dc 0 ac 1
XL1 l1 0 coil l={lcoil} fc=100e6
VL3 l3 0 dc 0 ac 1
XL3 l3 0 coil l={lcoil} fc=320e6

* Bias network: one copy unloaded, one fed 1 uA at FEEDA, one fed 1 uA at VB,
* and one driven at VB for its tap capacitance.
VDDB vddb 0 {vdd}
XBI0 fa0 fb0 vb0 vddb 0 bias
IBA 0 fa1 1u
XBI1 fa1 fb1 vb1 vddb 0 bias
IBV 0 vb2 1u
XBI2 fa2 fb2 vb2 vddb 0 bias
VBT vbt 0 dc 0.3 ac 1
XBI3 fa3 fb3 vbt vddb 0 bias

.control
set num_threads=1

* resistances
op
echo model_blocks: operating point
let ron1 = (v(a1) - v(vb)) / 1e-3
let ron2 = (v(a2) - v(vb)) / 1e-3
let ron3 = (v(a3) - v(vb)) / 1e-3
let ron4 = (v(a4) - v(vb)) / 1e-3
let wire_drain = (v(wd) - v(vb)) / 1e-3
let wire_source1 = (v(ws1) - v(vb)) / 1e-3
let wire_source2 = (v(ws2) - v(vb)) / 1e-3
let wire_source3 = (v(ws3) - v(vb)) / 1e-3
let wire_source4 = (v(ws4) - v(vb)) / 1e-3
let feed = (v(fa1) - v(vb1)) / 1e-6
let bias_thevenin = (v(vb2) - v(vb0)) / 1e-6
let bias_level = v(vb0)
print ron1 ron2 ron3 ron4 wire_drain wire_source1 wire_source2 wire_source3 wire_source4
print feed bias_thevenin bias_level
print all
destroy all

* conductance against gate voltage
dc VGATE 0 2 10m
echo model_blocks: gate sweep
let gate = v(gate)
let g1 = (i(vn1) - i(vp1)) / 10e-3
let g2 = (i(vn2) - i(vp2)) / 10e-3
let g3 = (i(vn3) - i(vp3)) / 10e-3
let g4 = (i(vn4) - i(vp4)) / 10e-3
set wr_singlescale
set wr_vecnames
wrdata conductance.txt gate g1 g2 g3 g4
destroy all

* capacitances, with the coil's series resistance at its own fc
ac lin 1 200meg 200meg
echo model_blocks: admittances
let omega = 2 * pi * frequency
let c_a_off = imag(-i(vca0)) / omega
let c_a_on1 = imag(-i(vca1)) / omega
let c_a_on2 = imag(-i(vca2)) / omega
let c_a_on3 = imag(-i(vca3)) / omega
let c_a_on4 = imag(-i(vca4)) / omega
let g_a_on1 = real(-i(vca1))
let c_bb1 = imag(-i(vcb1)) / omega
let c_bb2 = imag(-i(vcb2)) / omega
let c_bb3 = imag(-i(vcb3)) / omega
let c_bb4 = imag(-i(vcb4)) / omega
let cbb1 = imag(-i(vbb1)) / omega
let cbb2 = imag(-i(vbb2)) / omega
let cbb3 = imag(-i(vbb3)) / omega
let cbb4 = imag(-i(vbb4)) / omega
let dc_series = imag(i(vdpn)) / omega
let dc_port = imag(-i(vdp)) / omega - dc_series
let dc_node = imag(-i(vdn)) / omega - imag(i(vdnp)) / omega
let coil100_l = imag(1 / -i(vl1)) / omega
let coil100_r = real(1 / -i(vl1))
let coil320_l = imag(1 / -i(vl3)) / omega
let coil320_r = real(1 / -i(vl3))
let tap_c = imag(-i(vbt)) / omega
let tap_g = real(-i(vbt))
print c_a_off c_a_on1 c_a_on2 c_a_on3 c_a_on4 g_a_on1
print c_bb1 c_bb2 c_bb3 c_bb4 cbb1 cbb2 cbb3 cbb4
print dc_series dc_port dc_node
print coil100_l coil100_r coil320_l coil320_r tap_c tap_g
.endc
