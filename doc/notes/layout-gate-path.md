# Gate path of the switch bank

## Failure

Extraction gives capacitance only, so the first extracted benches drove each
switch gate at its bus end with no series resistance. Once `layout/swbank.py`
wrote the gate path into `ip/swbank_wires.spice` (Design review, R28), every
gate bench read the gates at the far end of the path, and gate_fall and
gate_rise were missed at tt as well (80.07 ps and 149.74 ps at c171eea,
against 70.00 ps and 133.48 ps at 8ced905). gate_gap_min at ff_hot fell from
3.73 ps to 1.55 ps.

## Cause

Each gate bus feeds one met1 riser for each finger pair, which drops through
via2, via1 and an mcon to the pair's poly licons. The kit's poly model takes
0.056 µm off every width, so a 0.15 µm finger counts 1.6 times its drawn
squares and the fingers dominate. For switch 1 of the drawn bank at typical
values:

| Part | Ohms |
|---|---|
| Bus, met3 0.5 µm | 5.11 |
| Vias, risers, mcons | 1.57 |
| Poly licons, 48 | 3.03 |
| Poly bar | 2.15 |
| Fingers, 32 of 2.65 by 0.15 µm | 42.46 |
| Total | 54.32 |

The path is 54.3 to 54.9 Ω at tt and 86.5 to 87.5 Ω at ss_hot, ahead of
0.3 to 0.4 nF of switch gate, so both edges at the fingers are slower than at
the driver, and the gap at 0.75 V narrows.

## Fix

Three poly licons on each pair in place of one take 8.5 Ω off the path for
2 fF more gate wiring. The retimer's output pfet re-centres the gap (2.84 ps
at ff_hot). The edges are not recovered, and gate_fall and gate_rise stay out of
reach with their records.

## Runs

`signoff run signoff/swbank.toml` for the path figures (`gate1_ohm` to
`gate4_ohm` of `swbank_ron`), and `signoff sim signoff/meinpathfilter.toml
clkgen --corner C` at 8ced905, c171eea and 1bf8404 with swbank and drv
extracted.
