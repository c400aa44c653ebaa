# Planted baseband-capacitor fault stopped the model bench

## Failure

The planted fault `tests/faults/bbcap_small.patch` draws every baseband
capacitor unit 30 µm by 3 µm, so both banks' capacitors fall from 240 pF to
about 26 pF (Design review, R10). In its first run through `signoff run
signoff/meinpathfilter.toml --only faults`, bw_100 read 55 MHz and more at
three corners, but at ff_hot the model bench stopped with "the gain near
320 MHz has no peak within 12 MHz", so that corner gave no value. A bench that
stops is no catch.

## Cause

The band's peak was searched within 12 MHz of fc only. With the small
capacitors the band is about 60 MHz wide and its peak moves 6 to 14 MHz from
fc, past the edge of that grid at ff_hot.

## Fix

When the highest point lies at the edge of the first grid, the search widens
to 0.45 fc with 1 MHz steps before it refuses, and a test holds a peak 20 MHz
either side of fc. The good design's figures are unchanged, because its peak
lies within 1 MHz of fc at every corner. With the fault planted in a copy of
the project the bench now gives:

| Corner | bw100_mhz | bw320_mhz |
|---|---|---|
| tt | 62.9 | 54.1 |
| ss_cold | 57.6 | 44.1 |
| ss_hot | 55.5 | 43.2 |
| ff_hot | 64.8 | 63.0 |

Without the fault bw_100 lies between 5.07 and 6.39 MHz at every corner, so
the [[fault]] entry on bw_100 turns a met row into a missed one.

## Runs

`signoff sim signoff/meinpathfilter.toml model --corner C` in a copy of the
project with the patch applied, with the extracted swbank and drv and every
other block on its schematic. The whole faults check was not run again after
the fix, because it first runs every row of the specification without faults.
