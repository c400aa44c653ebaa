* Switch-bank on-resistance

* Four banks, each with a different switch on and its wire resistance beside
* it. A small current into node A leaves through the on switch to its baseband
* node, held at VB, and the drop gives the path's resistance. Four more copies
* of the wires alone, drain shorted to source, give the wire share, and the
* first of them also the resistance of each gate path.
VB vb 0 0.3
VON on 0 {vdd}

* switch 1 on
IA1 0 a1 1m
XW1 a1 d1 vb vb vb vb s11 s12 s13 s14 on 0 0 0 k11 k12 k13 k14 swbank_wires
XS1 d1 k11 k12 k13 k14 s11 s12 s13 s14 0 swbank

* switch 2 on
IA2 0 a2 1m
XW2 a2 d2 vb vb vb vb s21 s22 s23 s24 0 on 0 0 k21 k22 k23 k24 swbank_wires
XS2 d2 k21 k22 k23 k24 s21 s22 s23 s24 0 swbank

* switch 3 on
IA3 0 a3 1m
XW3 a3 d3 vb vb vb vb s31 s32 s33 s34 0 0 on 0 k31 k32 k33 k34 swbank_wires
XS3 d3 k31 k32 k33 k34 s31 s32 s33 s34 0 swbank

* switch 4 on
IA4 0 a4 1m
XW4 a4 d4 vb vb vb vb s41 s42 s43 s44 0 0 0 on k41 k42 k43 k44 swbank_wires
XS4 d4 k41 k42 k43 k44 s41 s42 s43 s44 0 swbank

* wires alone
IW1 0 w1 1m
XR1 w1 j1 vb vb vb vb j1 x12 x13 x14 q1 q2 q3 q4 vb vb vb vb swbank_wires
IQ1 0 q1 1m
IQ2 0 q2 1m
IQ3 0 q3 1m
IQ4 0 q4 1m
IW2 0 w2 1m
XR2 w2 j2 vb vb vb vb x21 j2 x23 x24 0 0 0 0 0 0 0 0 swbank_wires
IW3 0 w3 1m
XR3 w3 j3 vb vb vb vb x31 x32 j3 x34 0 0 0 0 0 0 0 0 swbank_wires
IW4 0 w4 1m
XR4 w4 j4 vb vb vb vb x41 x42 x43 j4 0 0 0 0 0 0 0 0 swbank_wires

.control
set num_threads=1
op
let ron1 = (v(a1) - v(vb)) / 1e-3
let ron2 = (v(a2) - v(vb)) / 1e-3
let ron3 = (v(a3) - v(vb)) / 1e-3
let ron4 = (v(a4) - v(vb)) / 1e-3
let wire1 = (v(w1) - v(vb)) / 1e-3
let wire2 = (v(w2) - v(vb)) / 1e-3
let wire3 = (v(w3) - v(vb)) / 1e-3
let wire4 = (v(w4) - v(vb)) / 1e-3
echo ron_ohm = $&ron1
echo ron_ohm = $&ron2
echo ron_ohm = $&ron3
echo ron_ohm = $&ron4
echo ron1_ohm = $&ron1
echo ron2_ohm = $&ron2
echo ron3_ohm = $&ron3
echo ron4_ohm = $&ron4
echo wire1_ohm = $&wire1
echo wire2_ohm = $&wire2
echo wire3_ohm = $&wire3
echo wire4_ohm = $&wire4
let gate1 = (v(q1) - v(vb)) / 1e-3
let gate2 = (v(q2) - v(vb)) / 1e-3
let gate3 = (v(q3) - v(vb)) / 1e-3
let gate4 = (v(q4) - v(vb)) / 1e-3
echo gate1_ohm = $&gate1
echo gate2_ohm = $&gate2
echo gate3_ohm = $&gate3
echo gate4_ohm = $&gate4
.endc
