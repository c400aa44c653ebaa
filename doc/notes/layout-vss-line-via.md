# Via2 on the narrow VSS lines of the switch bank

The two VSS lines among the gate buses are 0.3 µm of met3, the minimum width,
and each drops to the guard ring through one via2 on a met2 column at the
ring's west side.

## Failure

The first drawing with 0.3 µm lines failed DRC in both decks of
`signoff run SCRATCH/layout3/c40/config.toml` (40 fingers):

| Deck | Rule | Where |
|---|---|---|
| KLayout | m3.4, met3 enclosure of via2 (0.065 µm) | the via2 of both VSS lines |
| KLayout | via2.5, met3 enclosure of via2 on two adjacent edges (0.085 µm) | the via2 of the upper VSS line, at (-1.055, 15.05) |
| Magic | met3.4, met3 overlap of via2 | the via2 of both VSS lines |
| Magic | via2.4a, met2 overlap of via2 in one direction | the top of the met2 column under the upper via2 |

A met3 pad of 0.37 µm around each via2 cleared m3.4 and met3.4 but left
via2.5 and via2.4a (`signoff run SCRATCH/layout3/f40_low/config.toml`).

## Cause

A 0.3 µm line leaves 0.05 µm of met3 above and below a 0.2 µm via2. The
0.37 µm pad left exactly 0.085 µm, which the KLayout deck still flagged at
the upper line. The met2 column ended at the upper edge of the highest line,
0.05 µm past its via.

## Fix

Each VSS line is widened to 0.4 µm over the ring's width around its via2, and
the met2 column runs 0.2 µm past the centre of the highest via. The lines stay
0.3 µm wide along the row. The bank then passes DRC in both decks at 40, 44,
48 and 52 fingers.

`SCRATCH` in the commands above is a scratch folder outside the project; the runs and
the scratch scripts in it are not kept.
