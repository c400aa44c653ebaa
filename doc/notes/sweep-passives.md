# DC block, coil and switch width

## Failure

The first cut missed rej_100_lo at ss_hot by 1.6 dB on the schematic, and
before the core was drawn every rejection row was to keep 1.5 dB of margin
and every loss row 0.5 dB at every corner and at ss_hot_low_rc.

## Cause

Four figures pull against each other on the schematic at 240 µm:

- rej_100_lo at ss_hot needs small DC blocks: 21.12 dB with 60 pF, 19.61 dB
  with 80 pF, 17.98 dB with 140 pF (25 nH).
- rej_100_hi at ss_hot gains about 0.28 dB for each nH of coil and 0.7 dB for
  each 20 µm of switch.
- il_320 at ff_hot rises by about 0.08 dB for each nH of coil (3.57 dB at
  25 nH, 4.04 dB at 30 nH).
- Smaller DC blocks narrow the band (Design review, R16), and a smaller
  baseband capacitor widens it but costs rej_100_hi.

power_320 at tt was 4.62, 4.99, 5.35 and 5.71 mW for 200, 220, 240 and 260 µm,
so the switch stopped at 240 µm.

## Fix

`make sweep` (`scripts/sweep.py`, 171 runs, 2.46 million time points, 3.32
CPU-hours, none failed) chose 60 pF DC blocks (33 units), 25.25 nH, 240 µm and
240 pF (132 units), which met every limit at every corner and crossing with
at least 0.33 dB and missed three margins by under 0.1 dB (note "No swept
point meets every margin"). The baseband capacitors and coil were later
chosen again with the model on the extracted core, as 196 pF (108 units) and
28 nH (note "Band at 320 MHz under 5 MHz at the slow corners").

## Runs

`make sweep SWEEP_OUT=SCRATCH/sweep/grid SWEEP_JOBS=2` on the schematic with
clkgen and drv of commit 9340657, each run's figures and command a row of
`doc/sweep.csv`. `SCRATCH` is a scratch folder outside the project, and its
runs are not kept.
