# Band at 320 MHz under 5 MHz at the slow corners

## Failure

The model bench gave bw_320 of 4.96 MHz at ss_cold and 4.84 MHz at ss_hot
against the 5 MHz floor, with the passives of that time (132 baseband units,
25.25 nH, 33 DC-block units). The model agreed with seven transistor tones
within 0.2 dB at the slow corners (Design review, R25), so the band really
was that narrow.

## Cause

The high cap corner raises each baseband capacitor from 240 pF to 269 pF, and
at ss the switch with its wires is 5.5 to 7.3 Ω against 4.6 Ω at tt. The
passives had been swept on transistors for rejection alone.

## Fix

`make band-sweep` ran the model over the baseband units, coil, DC blocks and
switch width at every corner (`doc/band_sweep.csv`). A switch 1.2 to 1.3
times as wide met every aim but put the power estimate past 7 mW, so the
width stayed. At today's width the chosen point is 108 units (196 pF), 28 nH
and 33 DC-block units (commit 80010b7), which the extracted core confirmed
at commit c10c30c:

| Row | Worst, extracted core | Corner |
|---|---|---|
| bw_100, bw_320 (model) | 6.35 MHz, 5.61 MHz | ss_hot |
| il_100, il_320 | 2.93 dB, 3.53 dB | ff_hot |
| rej_100_lo, rej_100_hi | 19.97 dB, 18.72 dB | ss_hot |
| rej_320_lo, rej_320_hi | 19.51 dB, 21.34 dB | ss_hot |

## Runs

`signoff sim signoff/meinpathfilter.toml model --corner C`, the f100 and f320
benches at every corner, `make offcentre` and `make band-sweep`, with swbank
and drv extracted.
