* Driver pair on matched input edges

.param tedge=30p

VDD vdd 0 {vdd}
VB vb 0 0.3

* One input falls and the other rises at the same instant, as a retimed clock
* generator with matched edges would give them.
VFALL in_fall 0 pwl(0 {vdd} 1n {vdd} {1n+tedge} 0 3n 0 {3n+tedge} {vdd})
VRISE in_rise 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 3n {vdd} {3n+tedge} 0)

XFALL in_fall g_fall vdd 0 drv
XRISE in_rise g_rise vdd 0 drv

* Two gates of one bank, with the route to it. Each gate is read at the
* bank's pin, at the far end of its gate path.
XW vb d vb vb vb vb s1 s2 s3 s4 g_fall g_rise 0 0 gate_fall gate_rise gate3 gate4 swbank_wires
XSW d gate_fall gate_rise gate3 gate4 s1 s2 s3 s4 0 swbank
CFALL g_fall 0 25f
CRISE g_rise 0 25f

* Turn-on level: one switch of a second bank carries 100 nA times W/L with
* its source at VB and its drain 50 mV above, as in the mismatch bench.
VTOND tond 0 0.35
VTONG tong 0 0
XSWT tond tong 0 0 0 vb vb vb vb 0 swbank

.control
set num_threads=1

* find the turn-on level
dc VTONG 0.5 1.4 5m
let drain = -i(vtond)
meas dc turn_on_v when drain=160u
if turn_on_v < 0.5
  echo drv_pair: no turn-on level found
  quit 1
end
set turn_on = $&turn_on_v
destroy all

* one fall and one rise
tran 1p 4.5n
meas tran fall_at when v(gate_fall)=0.75 fall=1
meas tran rise_at when v(gate_rise)=0.75 rise=1
meas tran fall_on when v(gate_fall)=$turn_on fall=1
meas tran rise_on when v(gate_rise)=$turn_on rise=1
let gap_ps = (rise_at - fall_at) * 1e12
let gap_turn_on_ps = (rise_on - fall_on) * 1e12
echo gap_ps = $&gap_ps
echo gap_turn_on_ps = $&gap_turn_on_ps

* edges, 10 to 90 %
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
meas tran fall_ps trig v(gate_fall) val=$&high fall=1 targ v(gate_fall) val=$&low fall=1
meas tran rise_ps trig v(gate_rise) val=$&low rise=1 targ v(gate_rise) val=$&high rise=1
let fall_edge_ps = fall_ps * 1e12
let rise_edge_ps = rise_ps * 1e12
echo fall_edge_ps = $&fall_edge_ps
echo rise_edge_ps = $&rise_edge_ps
.endc
