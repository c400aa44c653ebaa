# Gate wiring of the switch bank

## Failure

The first drawn bank ran its four met3 gate buses side by side between the
array and the node A strap, in phase order, 0.3 µm apart, with met2 risers
past every bus. At 48 fingers f320 drew 6.571 mW at tt on the extracted
core, past the 6 mW of power_320.

## Cause

Adjacent phases switch in opposite directions on the same edge, so a
capacitance between them costs 3CV a cycle against 2CV to ground. Counting
each adjacent-phase coupling once more on top of the four gate totals, the
bank switched 489.1 fF of gate wiring, with 85.2 fF of adjacent-phase
coupling and 26.7 to 30.1 fF from A to each gate through risers that ran
beside the drain stripes.

## Fix

The strap now lies directly above the guard ring, and the gate buses above
it in the order VSS, G1, G3, VSS, G2, G4, 1.2 µm apart, so no two adjacent
phases run side by side and the drain stripes end at the strap. Each finger
pair rises to its own bus in minimum met1. Fifteen extracted trials of order,
shields, spacing and riser layer led there.

| Figure, 48 fingers | Before | Drawn |
|---|---|---|
| Gate totals | 90.0 to 104.9 fF | 71.1 to 81.0 fF |
| Adjacent-phase coupling | 85.2 fF | 8.6 fF |
| A to each gate | 26.7 to 30.1 fF | 17.0 to 18.0 fF |
| Switched wiring | 489.1 fF | 314.1 fF |
| f320 power at tt | 6.571 mW | 6.204 mW |

The 0.37 mW saved matches 175 fF less on each bank at 1.8 V and 320 MHz.
The row was closed later by shorter rows of wider fingers (note "Power at
320 MHz with the gate routes").

## Runs

Each trial was `layout/swbank.py` with its constants changed, extracted by
`signoff extract` with a scratch configuration, and summed by net. Power is
`signoff sim signoff/meinpathfilter.toml f320 --corner tt` in scratch copies
of the project with each bank. The scratch scripts and runs are not kept.
