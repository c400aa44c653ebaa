# Switch on-resistance at the slow corners

## Failure

The swbank row `ron` (at most 7 Ω at every corner) is missed at ss_hot. The
`swbank_ron` bench measures each switch of the extracted bank at VB (0.3 V)
with its gate at the corner's VDD, with the generated wire resistance beside
it. The first drawn bank, 40 fingers of 5 µm with one licon column on most
drain strips, gave 9.23 to 9.29 Ω at ss_hot, of which 1.54 to 1.59 Ω was
wiring.

## Cause

The switch alone is already 7.66 Ω at ss_hot on its schematic, with 1.32 V
of gate drive at 85 °C and its source 0.3 V above the body. The architecture
put it near 6 Ω there. No contact or wiring change brings a 200 µm or 240 µm
switch under 7 Ω at ss_hot.

## Fix

The wiring was cut first. Two licon columns on every drain strip, four on
every source strip and 5 µm baseband buses took the wires at ss_hot from
1.54 Ω to 0.91 Ω (licons 1.07 to 0.53 Ω, strap and buses 0.21 to 0.28 Ω,
mcons, stripes and vias 0.26 to 0.09 Ω). A third drain column and a wider
strap each saved under 0.1 Ω for more capacitance on node A or on the gates.
The width was then tried:

| Switch | ss_hot | tt | Note |
|---|---|---|---|
| 40 fingers of 5 µm (200 µm) | 8.64 Ω | 5.44 Ω | |
| 48 fingers of 5 µm (240 µm) | 7.30 Ω | 4.60 Ω | |
| 52 fingers of 5 µm (260 µm) | 6.78 Ω | 4.28 Ω | met, but more gate charge where power_320 had under 0.2 mW of room |
| 32 fingers of 7.5 µm (240 µm), drawn | 7.15 Ω | 4.48 Ω | |

The filter rows that the on-resistance serves are judged on their own and
are met. The row stays open at 7.15 Ω with these attempts as out of reach.

## Runs

`signoff run signoff/swbank.toml` for the drawn bank (the sign-off run of
4b3b17b for 7.15 Ω), and the same in scratch copies of the configuration with
each trial bank drawn by `layout/swbank.py` with its constants changed. The
schematic switch alone is `signoff sim signoff/swbank.toml swbank_ron --corner
ss_hot --schematic` less its wires. The scratch copies are not kept.
