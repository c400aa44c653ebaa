# Unequal gate coupling to node A

## Failure

The bank must give its four paths the same capacitance to node A. The first
drawing gave equal capacitance from A to each baseband net, but not from A to
each gate bus. Magic's extraction (`signoff run signoff/swbank.toml --only
lvs,pex`, wiring capacitance in `build/signoff/swbank/netlists/swbank.spice`)
gave:

| Net | First drawing | With the shield | With two drain columns (drawn) |
|---|---|---|---|
| A to G1 | 16.9 fF | 25.3 fF | 25.1 fF |
| A to G2 | 18.9 fF | 24.1 fF | 22.2 fF |
| A to G3 | 22.4 fF | 24.2 fF | 22.4 fF |
| A to G4 | 36.7 fF | 24.6 fF | 23.3 fF |
| A to BB1..BB4 | 55.9 to 57.2 fF | 55.9 to 57.2 fF | 57.7 to 61.4 fF |

Each gate edge of 1.8 V couples a charge into node A through this
capacitance, so a spread of 20 fF gives each phase a different feedthrough.

## Cause

The four gate buses run side by side in met3 between the array and the node
A strap, and bus G4 lay next to the strap's edge. Each gate riser also ran
only up to its own bus, so the risers of switch 4 were 2.4 µm longer than
those of switch 1 beside the drain stripes.

## Fix

A met3 line tied to VSS now lies between bus G4 and the node A strap, dropped
to the guard ring at its west end, and every riser runs up to the last bus
whatever bus it serves. The spread falls to 1.2 fF (5 %) and is no longer in
step with the bus order.

## Wider drain stripes

With two licon columns on every drain strip (see the note Switch
on-resistance at the slow corners), the drain stripes in met1 and met2 are
more than twice as wide where they pass under the gate buses, and the spread
grows to 2.9 fF (12 %). G1 couples most, then G4, with G2 and G3 lowest. Bus G1 is the
only bus whose lower edge faces the drain stripes with no VSS line between,
while G4 faces the shield. A trial with a second VSS line in met3 below G1
(the four buses moved up by one pitch, the line dropped to the ring through
the shield's met2 column) passes DRC and LVS and gives 24.0, 24.0, 24.2 and
25.1 fF from A to G1..G4, a spread of 1.1 fF, for 0.8 µm of height and 16 fF
more from A to VSS. The line is not drawn, because it changes the shield and
the cell's height, so the spread of 2.9 fF stays open until its feedthrough
is judged on the extracted core. The capacitance from A to BB1 also rises
above the other three baseband nets, by 2.7 to 3.7 fF.

The drawn figures come from `signoff run signoff/swbank.toml`, and the trial's
from `signoff extract /work/runs/layout2/exp.toml swbank` on a copy of
`layout/swbank.py` in `/work/runs/layout2/exp`, with its DRC and LVS from
`signoff run /work/runs/layout2/exp.toml --only drc,lvs`.
