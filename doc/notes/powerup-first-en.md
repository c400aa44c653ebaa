# First EN too soon after power-up

Every whole-macro bench starts from an operating point with VDD up, so VB
has settled at time zero. With VDD ramped from 0 V in 1 µs and EN raised
1 µs after the ramp, the insertion loss at the 320 MHz centre at ff_hot,
read from 400 to 500 ns after EN, is 4.19 dB against il_320's 4 dB. VB was
0.002 V when EN rose, and node A averaged 0.004 V over the window.

## Cause

While EN is low, pch holds the eight baseband capacitors (about 1.6 nF) on
VB, and only the divider (1.33 MΩ over 267 kΩ) charges them. Its time
constant is a few hundred microseconds. After EN the RF nodes follow the
capacitors, so they sit near 0 V instead of near VB, and the switches and
their junctions work at another bias than in every other bench. Between
duty-cycled windows VB stays settled, so only the first EN after power-up is
at risk.

## Fix

The circuit is unchanged. The datasheet's pin table and operating
conditions ask for EN low during at least 1 ms after VDD is applied. With
EN at 1 ms, VB is 0.318 V when EN rises and the loss is 3.55 dB, against
3.53 dB from the f320 bench at ff_hot, which starts settled, in the
sign-off run of commit fe0018b.

## Runs

`make powerup` at commit 9894237, on the extracted swbank and drv with every
other block on its schematic: the two runs of bench powerup at ff_hot,
`--at t_en=2u` and `--at t_en=1m`, each about 54,000 time points and
7.5 CPU-minutes (`doc/powerup.csv`).
