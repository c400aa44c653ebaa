# Gate wiring of the switch bank

Each switch gate of the bank is driven from the west end of its own met3 bus,
which runs the length of the row. The node A strap (met3 and met4, 3 µm) lies
directly above the guard ring, and the gate buses lie above the strap, so the
drain stripes end at the strap and never pass under a gate bus. From the
strap upwards the met3 lines are:

| Line | Net | Width |
|---|---|---|
| 1 | VSS | 0.3 µm |
| 2 | G1 | 0.5 µm |
| 3 | G3 | 0.5 µm |
| 4 | VSS | 0.3 µm |
| 5 | G2 | 0.5 µm |
| 6 | G4 | 0.5 µm |

The first line is 0.4 µm above the strap and the lines are 1.2 µm apart. No
two buses of adjacent phases (1-2, 2-3, 3-4, 4-1) run side by side. Both VSS
lines drop to the guard ring through a met2 column at the ring's west side.
Each pair of gate fingers has one riser of minimum-width met1 (0.14 µm) from
its poly contact up to its own bus, where via1 and via2 are stacked. Every
riser crosses the same strap, so the four gates see the same capacitance to
node A.

The A port is labelled on met4 at the centre of the strap, where the
generated wire resistance taps it. A met4 route to A across the gate buses
would couple to them, so you should reach A from met5 or along the strap.

## Gate wiring capacitance

Adjacent phases switch in opposite directions on the same clock edge. A
capacitance C between two such gates draws 2CV from the rising gate's driver
at that edge and CV more when the other gate rises, which is 3CV for each
cycle. The same capacitance between gates that never switch together, or to
VSS on each gate, draws 2CV. The switched wiring below is therefore the sum
of the four gate totals with each adjacent-phase coupling counted once more.

The figures are sums of every Cw on a gate net of the extracted bank at 48
fingers (240 µm, the width that the switch moves to), from `signoff extract`.
A gate's total also holds under 1.6 fF to the other baseband nets.

Bank drawn before (buses G1 to G4 at 0.3 µm spacing between the array and the
strap):

| Gate | Total | G1 | G2 | G3 | G4 | A | VSS | Own BB |
|---|---|---|---|---|---|---|---|---|
| G1 | 89.97 fF | | 27.97 | 2.91 | 2.67 | 30.08 | 16.50 | 8.32 |
| G2 | 104.47 fF | 27.97 | | 27.42 | 2.12 | 26.66 | 12.22 | 7.46 |
| G3 | 104.58 fF | 2.91 | 27.42 | | 27.17 | 26.92 | 12.16 | 7.43 |
| G4 | 104.88 fF | 2.67 | 2.12 | 27.17 | | 27.99 | 36.98 | 7.43 |

Bank drawn now:

| Gate | Total | G1 | G2 | G3 | G4 | A | VSS | Own BB |
|---|---|---|---|---|---|---|---|---|
| G1 | 71.05 fF | | 2.11 | 11.47 | 0.65 | 17.99 | 31.42 | 7.36 |
| G2 | 80.97 fF | 2.11 | | 2.96 | 12.29 | 16.95 | 39.34 | 6.87 |
| G3 | 74.87 fF | 11.47 | 2.96 | | 2.89 | 17.16 | 33.06 | 6.86 |
| G4 | 78.56 fF | 0.65 | 12.29 | 2.89 | | 17.09 | 38.33 | 6.87 |

| Figure, 48 fingers | Before | Now |
|---|---|---|
| Adjacent-phase coupling, four pairs | 85.23 fF | 8.61 fF |
| A to the four gates | 26.66 to 30.08 fF (spread 3.42) | 16.95 to 17.99 fF (spread 1.04) |
| Switched wiring | 489.1 fF | 314.1 fF |
| A to VSS | 150.2 fF | 92.2 fF |

At the committed 40 fingers (`signoff run signoff/swbank.toml`, netlist
`build/signoff/swbank/netlists/swbank.spice`), the gate totals are 59.27,
67.53, 62.44 and 65.50 fF (75.04, 87.14, 87.23 and 87.48 fF before), the
adjacent-phase coupling is 7.18 fF (71.11 fF), A sees 14.13 to 14.99 fF from
the gates (22.22 to 25.07 fF), the switched wiring is 261.9 fF (408.0 fF) and
A to VSS is 77.4 fF (125.7 fF).

What remains is mostly fixed by the plan. About 17 fF to A comes from the
risers beside the drain stripes, from the diffusion to the top of the strap.
The 31 to 39 fF to VSS comes from the VSS lines, the substrate under the
buses and the risers, which are longest for G2 and G4. Each gate's poly and
contact beside its own source strips give about 7 fF to its baseband net.

## Supply power

`signoff sim signoff/meinpathfilter.toml f320 --corner tt`, run in a scratch
copy of the project with the switch at 240 µm and both drawn cells extracted
and merged as `make extracted` does, gave 6.571 mW with the bank drawn before
and 6.204 mW with the bank drawn now (extracted core, tt). The row power_320
(at most 6 mW) is still missed by 0.20 mW at tt. The fall of 0.37 mW agrees
with the switched wiring, which is 175 fF less on each of the two banks at
1.8 V and 320 MHz. The same runs gave 3.375 dB of loss at 320 MHz (3.407 dB
before) and 25.28 and 26.75 dB of rejection (24.63 and 26.53 dB). Each bank
now puts 58 fF less wiring from A to VSS.

## Gate resistance

The buses keep their width, so their resistance is unchanged. Each is 0.5 µm
of met3 from the ring's west side to the east end of the row. End to end, at
the kit's 0.047 Ω/sq (typical) and 0.0533 Ω/sq (res high):

| Fingers | Bus length | Squares | tt | res high |
|---|---|---|---|---|
| 40 | 194.51 µm | 389 | 18.3 Ω | 20.7 Ω |
| 48 | 233.07 µm | 466 | 21.9 Ω | 24.8 Ω |

The risers are longer and narrower than before: 6.6 µm (G1) to 13.2 µm (G4)
of met1, 5.8 to 11.7 Ω each at tt, where the met2 riser was about 1.9 Ω. One
riser feeds about 12 fF of gate, so it adds under 0.2 ps. A bus fed from one
end with 370 fF spread along it (48 fingers) adds about 4 ps, against the
driver's fall of 58 ps at tt (note First form of the driver fall bench), so
the gate edge stays set by the driver.

## Trials

Every trial is the drawing script with some of its constants changed, at 48
fingers, extracted only. In the first five the buses lie between the array
and the strap as before, and every riser runs up to the last bus, so that the
four gates see the same drain stripes. VSS lines are 0.5 µm wide in every
trial above a_sw3. Capacitances are in fF.

| Trial | Lines from the array up | Space | Risers | Gate totals | Adjacent-phase | A to gates | Switched |
|---|---|---|---|---|---|---|---|
| before | G1 G2 G3 G4 VSS, strap | 0.3 µm | met2, 0.28 µm | 90.0 to 104.9 | 85.2 | 26.7 to 30.1 | 489.1 |
| b_order | G1 G3 G2 G4 VSS, strap | 0.3 µm | met2, 0.28 µm | 90.0 to 104.9 | 36.0 | 26.7 to 30.1 | 439.9 |
| b_sh | VSS G1 G3 VSS G2 G4 VSS, strap | 0.3 µm | met2, 0.28 µm | 111.3 to 111.9 | 10.2 | 30.7 to 32.2 | 456.3 |
| b_sh_s8 | as b_sh | 0.8 µm | met2, 0.28 µm | 103.9 to 104.0 | 12.1 | 40.2 to 41.4 | 428.0 |
| b_sh_s8_r14 | as b_sh | 0.8 µm | met2, 0.14 µm | 99.2 to 99.4 | 9.3 | 38.4 to 39.4 | 406.3 |
| a_sh | strap, VSS G1 G3 VSS G2 G4 | 0.3 µm | met2, 0.28 µm, to own bus | 93.5 to 109.4 | 10.7 | 23.8 to 25.5 | 424.0 |
| a_sh_s8_r14 | as a_sh | 0.8 µm | met2, 0.14 µm | 82.6 to 90.3 | 11.2 | 21.6 to 22.8 | 353.6 |
| a_sh_s8_m1 | as a_sh | 0.8 µm | met1 across the strap, then met2 | 80.1 to 88.0 | 11.7 | 17.4 to 18.5 | 344.3 |
| a_m1_s1.2 | as a_sh | 1.2 µm | as a_sh_s8_m1 | 74.4 to 84.7 | 12.9 | 17.3 to 18.2 | 331.7 |
| a_m1_s1.6 | as a_sh | 1.6 µm | as a_sh_s8_m1 | 71.5 to 84.2 | 14.0 | 17.3 to 18.0 | 328.7 |
| a_m1_s2.4 | as a_sh | 2.4 µm | as a_sh_s8_m1 | 69.4 to 86.8 | 16.1 | 17.3 to 17.8 | 335.0 |
| a_gap | strap, VSS G1 G3, 0.8 µm more space, G2 G4 | 1.2 µm | as a_sh_s8_m1 | 74.3 to 79.3 | 20.2 | 17.4 to 18.2 | 328.2 |
| a_sw3 | as a_sh, VSS lines 0.3 µm | 1.2 µm | as a_sh_s8_m1 | 73.8 to 83.1 | 12.6 | 17.4 to 18.4 | 327.0 |
| a_w4 | as a_sw3, buses 0.4 µm | 1.2 µm | as a_sh_s8_m1 | 72.6 to 81.7 | 11.6 | 17.4 to 18.2 | 320.7 |
| drawn | as a_sw3 | 1.2 µm | met1, 0.14 µm, to own bus | 71.1 to 81.0 | 8.6 | 17.0 to 18.0 | 314.1 |

The order alone (b_order) takes most of the adjacent-phase coupling away but
leaves every total as it was. A VSS line between every pair of buses (b_sh)
turns the coupling into capacitance to VSS, which draws as much charge. With
the buses between the array and the strap, wider spaces lengthen the risers
that run beside the drain stripes, so A takes back what the buses lose to
each other (b_sh_s8). With the strap below the buses, the drain stripes stop
short of the buses and A falls to about 24 fF. Met1 risers take another 4 fF
from A, and keeping them in met1 past the other buses takes a third of the
remaining adjacent-phase coupling. Spaces beyond 1.2 to 1.6 µm lengthen the
risers by more than the buses gain. The VSS line between G3 and G2 draws
about as much charge as a plain extra space (a_gap) but takes the
adjacent-phase coupling from 20.2 to 12.9 fF, so it is drawn. Buses of 0.4 µm (a_w4) would save
6 fF of switched wiring for 25 % more bus resistance and are not drawn.

Two more trials at 40 fingers were not taken further. With the buses between
the array and the strap, risers that stop at their own bus give 23.0 to
36.4 fF from A to the gates, a spread of 13.5 fF. With the strap below the
buses, drain met1 that stops at the lower edge of the strap takes A to the
gates from 14.1 to 15.0 fF down to 10.0 to 10.8 fF, but each riser then
couples as much more to VSS and to the other gates (261.7 fF switched, against
261.9 fF).

## Earlier drawings

The first drawing put the four buses side by side between the array and the
strap, with G4 next to the strap, and gave 16.9 to 36.7 fF from A to the
gates. A VSS line between G4 and the strap, and risers that all ran up to the
last bus, brought the spread to 1.2 fF, and to 2.9 fF once the drain strips
had two licon columns. That form is the bank drawn before in the tables
above.

## Runs

The trials were drawn by `SCRATCH/layout3/variant.py` through
`layout/swbank.py` or its working copy `SCRATCH/layout3/dev/swbank.py`,
each into `SCRATCH/layout3/NAME` with a configuration
there that names the scratch schematic `SCRATCH/layout3/sch48.spice`
(w = 240, nf = 48), and the sums were taken by `SCRATCH/layout3/caps.py`.
Each extraction took about 2 s, each `signoff run` 9 to 15 s, and each f320
run 1 min 51 s to 1 min 54 s of wall time.

| Figure | Command |
|---|---|
| drawn bank, 40 fingers | `signoff run signoff/swbank.toml` |
| 48 fingers and the trials | `signoff extract SCRATCH/layout3/NAME/config.toml swbank`, run in that folder (before is base48, drawn is fin48) |
| 40 fingers before, and the 40-finger trials | the same, in `SCRATCH/layout3/base40`, `SCRATCH/layout3/e40_own` and `SCRATCH/layout3/d40_a3` |
| DRC and LVS at 44 and 48 fingers | `signoff run SCRATCH/layout3/mN/config.toml --only drc,lvs` |
| supply power | `signoff sim signoff/meinpathfilter.toml f320 --corner tt` in `SCRATCH/layout3/macro_base` and `SCRATCH/layout3/macro_new` |

`SCRATCH` in the commands above is a scratch folder outside the project; the runs and
the scratch scripts in it are not kept.
