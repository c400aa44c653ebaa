# Band at 320 MHz under 5 MHz at the slow corners

## Failure

The model bench gives bw_320 of 4.96 MHz at ss_cold and 4.84 MHz at ss_hot
against the specification's floor of 5 MHz. bw_100 holds at every corner
(5.07 MHz at its worst, ss_hot).

| Corner | bw100_mhz | bw320_mhz | peak at 320 MHz |
|---|---|---|---|
| tt | 5.88 | 6.02 | fc + 0.80 MHz |
| ss_cold | 5.20 | 4.96 | fc + 0.61 MHz |
| ss_hot | 5.07 | 4.84 | fc + 0.54 MHz |
| ff_hot | 6.39 | 6.90 | fc + 0.87 MHz |

The model agrees with the transistors' seven review points (Design review,
R25) within 0.05 dB at tt and within 0.2 dB at ss_hot and ss_cold
(`doc/offcentre_model.csv`), so the band is really that narrow.

## Cause

The high cap corner raises each baseband capacitor from 240 pF to 269 pF,
and at ss the switch's on-resistance with its wires is 5.5 to 7.3 Ω against
4.6 Ω at tt. The chosen passives (132 units, 25.25 nH, 33 DC-block units) were
swept on transistors against rejection, with the band judged only against
the first cut's.

## Fix

The passives and the switch width must be chosen again, which this block
does not change. `make band-sweep` runs the model over 132 to 96 baseband
units, 22.5 to 31 nH, 28 to 48 DC-block units and 1.0 to 1.3 times the switch
width at every corner (`doc/band_sweep.csv`). The aims were a band of at
least 5.5 MHz at every corner, every rejection row at 18.5 dB or more and both
losses within 3.5 dB. The worst over the four corners of the best points:

| Units | Coil | DC block | Width | bw100 | bw320 | il_100 | il_320 | Worst rejection | Power at 320 MHz, estimate |
|---|---|---|---|---|---|---|---|---|---|
| 132 | 25.25 nH | 33 | 1.0 (now) | 5.06 | 4.84 | 2.98 | 3.26 | 18.04 dB (rej_100_hi) | 6.13 mW |
| 112 | 28 nH | 33 | 1.0 | 6.13 | 5.44 | 2.95 | 3.51 | 18.35 dB (rej_100_hi) | 6.13 mW |
| 108 | 29.5 nH | 30 | 1.0 | 6.30 | 5.51 | 3.13 | 3.63 | 18.52 dB (rej_100_hi) | 6.13 mW |
| 112 | 25.25 nH | 33 | 1.2 | 6.17 | 5.91 | 3.06 | 3.43 | 19.13 dB (rej_100_hi) | 7.15 mW |
| 112 | 22.5 nH | 33 | 1.3 | 6.10 | 6.35 | 3.14 | 3.28 | 18.95 dB (rej_100_hi) | 7.66 mW |

No point meets every aim at today's switch width. At that width 108 units,
29.5 nH and 30 DC-block units meet the band and rejection aims but put il_320
at 3.63 dB at ff_hot (the limit is 4 dB). A switch 1.2 to 1.3 times as wide
meets every aim, but the power estimate (the drivers' and gates' 5.10 mW
scaled with the width, plus 1.03 mW for the clock generator, Design review,
R24) is then far past the 6 mW limit. The model reads every rejection row
0.5 to 1.1 dB below the transistor benches at ss_cold and ss_hot (see the
model's guide), so the points at today's width should be confirmed on the
extracted core with the seven-tone runs before the passives are changed.

## Choice

The drawn core then took its gate routes and gate path (Design review, R24
and R28), and the sweep was run again on it at today's width with
`python3 -m model.band_sweep --width 1.0 --cbb-units
100,104,108,112,116,120,124,132 --lcoil 25.25e-9,26.5e-9,28e-9,29.5e-9,31e-9
--dcblk-units 28,30,33,36,40` (commit 80010b7). Every point of that sweep
misses at least one aim, so the aims were traded against the limits and
the model's known bias, which reads rejection low and the 320 MHz loss low
at the slow corners. The chosen point is 108 units (196 pF), 28 nH and the
33-unit DC blocks: the band aim holds with margin, the model's worst
rejection (18.29 dB) sits 0.4 dB under the transistors', and the model's
il_320 of 3.56 dB at ff_hot stays 0.44 dB inside the limit. Larger coils
buy rejection but push il_320 towards 4 dB, and smaller capacitors widen the
band but lose rej_100_hi.

The point was confirmed on the extracted core at commit c10c30c:

| Row | Worst, extracted | Corner |
|---|---|---|
| bw_100, bw_320 (model) | 6.35 MHz, 5.61 MHz | ss_hot |
| 3 dB width from seven tones, 100 and 320 MHz | 6.50 MHz, 5.84 MHz | ss_hot |
| il_100, il_320 | 2.93 dB, 3.53 dB | ff_hot |
| rej_100_lo, rej_100_hi | 19.97 dB, 18.72 dB | ss_hot |
| rej_320_lo, rej_320_hi | 19.51 dB, 21.34 dB | ss_hot |

Every rejection row holds 18.5 dB and the band 5.5 MHz at every corner.
il_320 at ff_hot misses the 3.5 dB aim by 0.03 dB and meets its 4 dB limit.

## Runs

`signoff sim signoff/meinpathfilter.toml model --corner C`, `signoff sim
signoff/meinpathfilter.toml f100 f320 --corner tt,ss_cold,ss_hot,ff_hot`,
`make offcentre` and `make band-sweep`, on the extracted swbank and drv with
every other block on its schematic.
