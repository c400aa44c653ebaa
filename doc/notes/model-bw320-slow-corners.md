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

## Status

bw_320 stays in `signoff/pending`. The finer sweep at today's width came from
`python3 -m model.band_sweep --reuse --width 1.0 --cbb-units
104,108,112,116,120 --lcoil 26.5e-9,28e-9,29.5e-9,31e-9 --dcblk-units 30,33,36`.

## Runs

`signoff sim signoff/meinpathfilter.toml model --corner C` and `make
band-sweep`, on the extracted swbank and drv with every other block on its
schematic.
