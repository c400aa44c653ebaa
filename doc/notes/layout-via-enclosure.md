# Via enclosures in the first drawings

## Failure

The first drawings failed DRC in both decks of `signoff run CONFIG --only drc`:

| Cell | Rule | Where |
|---|---|---|
| swbank | m3.4, met3 enclosure of via2 (0.065 µm) | the via2 columns of the outermost drain stripes, at the ends of the node A strap |
| swbank | via.5a, met1 enclosure of via1 on one of two adjacent edges (0.085 µm) | the via1 that drops the VSS shield line onto the guard ring's met1 |
| drv | via.5a, as above | the via1 that brings IN up from the first stage's gate joiner |

## Cause

The node A strap ended exactly at the end of the row, so the via2 column of
the outermost drain stripe sat 0.015 µm from its edge. Both via.5a cases
placed the via in the corner of a met1 shape only 0.26 or 0.29 µm wide, so
neither pair of opposite edges had 0.085 µm.

## Fix

The node A strap and the baseband buses overhang the row by 0.4 µm at each
end (`STRAP_OVERHANG`). The two via1 cuts were moved along their met1 shapes,
so the long direction gives the 0.085 µm. Both cells now pass DRC with no
error in the KLayout deck and in Magic's full rules.
