# Gate path of the switch bank

Each switch gate is driven from the west end of its met3 bus. The bus feeds
one met1 riser for each finger pair, and each riser drops through via2, via1
and an mcon to three poly licons on the pair's poly bar, from which the two
fingers run down over the diffusion. Extraction gives capacitance only, so
`layout/swbank.py` writes this path into `ip/swbank_wires.spice` (Design
review, R28), between the ports G1 to G4 (bus ends, where the routes from the
drivers land) and GATE1 to GATE4 (the bank's gate pins). The bank's whole
extracted gate capacitance sits at the pin, so every gate bench now reads the
switch gate at the far end of the path.

| Part | Model | Counted |
|---|---|---|
| Gate bus, met3 0.5 µm | res_generic_m3 | each stretch with the square of the share of risers beyond it (the mean delay to the fingers) |
| Via2, via1, riser (met1 0.14 µm), mcon | mrcvia2, mrcvia, res_generic_m1, mrcl1 | one of each for every pair, in parallel |
| Poly licons | mrcp1 | three for every pair, in parallel |
| Poly bar and finger | res_generic_po | half the bar past the outer licon, the 0.15 µm neck, and a third of the finger over the diffusion, every finger in parallel |

## Hand count

Switch 1 of the drawn bank (32 fingers of 7.5 µm) at typical values, with the
kit's width offsets (met3 0.025 µm, met1 0.039 µm, poly 0.056 µm):

| Part | Value | Ohms |
|---|---|---|
| Bus | 52.79 µm equivalent of 0.5 µm | 5.11 |
| Via2, via1 | 16 each | 0.49 |
| Risers | 16 of 6.47 µm | 0.50 |
| Mcons | 16 | 0.58 |
| Poly licons | 48 | 3.03 |
| Bar | 32 of 0.305 µm by 0.27 µm | 2.15 |
| Fingers | 32 of 2.65 µm by 0.15 µm | 42.46 |
| Total | | 54.32 |

The fingers dominate. The kit's poly model takes 0.056 µm off every width, so
a 0.15 µm finger counts 1.6 times its drawn squares. `swbank_ron` prints the
four paths as `gate1_ohm` to `gate4_ohm`, and `tests/test_swbank_wires.py`
checks the same count against a synthetic path and the drawn counts.

| Corner | 48 fingers of 5 µm, one licon a pair (c171eea) | 32 fingers of 7.5 µm, three licons (1bf8404) |
|---|---|---|
| tt | 37.1 to 37.5 Ω | 54.3 to 54.9 Ω |
| ss_cold | | 74.8 to 75.5 Ω |
| ss_hot | 58.7 to 59.3 Ω | 86.5 to 87.5 Ω |
| ff_hot | | 40.3 to 40.8 Ω |

## Failure

With the gates read behind their path, gate_fall and gate_rise are missed at
tt as well as at the slow corners (80.07 ps and 149.74 ps at c171eea against
70.00 ps and 133.48 ps at 8ced905), and gate_gap_min at ff_hot falls from
3.73 ps to 1.55 ps. rej_100_hi at ss_hot falls from 18.56 dB to 18.34 dB with
the path and the route load of the note "Power at 320 MHz with the gate
routes" together.

## Cause

The path adds 37 Ω (tt) to 59 Ω (ss_hot) in series with each driver's last
stage, ahead of 0.3 to 0.4 nF of switch gate, so both edges at the fingers are
slower than at the driver. The fall reaches 0.75 V late in its swing and the
rise early in its swing, so the gap at 0.75 V narrows.

## Fix

None of these rows is recovered. gate_fall and gate_rise stay in the pending
list, whose reason already covers them. The wider fingers that power_320 needs
raise the path to 54 Ω at tt, so the fall at tt moves to 81.31 ps. Three poly
licons on each pair instead of one take 8.5 Ω off that path for 2 fF more gate
wiring per gate. The retimer's output pfet re-centres the gap, which gives
2.84 ps at ff_hot (see the power note for every figure).

## Runs

| Figure | Command |
|---|---|
| path resistance | `signoff run signoff/swbank.toml` at c171eea and 1bf8404, `swbank_ron` figures |
| gate rows | `signoff sim signoff/meinpathfilter.toml clkgen --corner C --out SCRATCH/gateroute/NAME`, extracted bank and driver, at 8ced905 (base), c171eea (a) and 1bf8404 (r2) |
| rej_100_hi | `signoff sim signoff/meinpathfilter.toml f100 --corner ss_hot`, same commits |

`SCRATCH` in the commands above is a scratch folder outside the project; the runs and
the scratch scripts in it are not kept.
