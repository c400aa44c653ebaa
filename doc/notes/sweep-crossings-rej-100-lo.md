# Rejection below 100 MHz at the low-supply crossings

## Failure

`make crossings` runs the committed design (schematic, commit 9340657) at
the crossings of the specification's ranges. rej_100_lo misses its 18 dB
limit at both crossings with a 1.62 V supply:

| Crossing | rej_100_lo |
|---|---|
| ff_low_hot (ff, 1.62 V, 85 °C, low passives) | 17.58 dB |
| ss_hot_low_rc (ss, 1.62 V, 85 °C, low passives) | 16.79 dB |
| ff_hot_high_rc (ff, 1.98 V, 85 °C, high passives) | 19.13 dB |

The other misses in "Crossings" belong to rows that are already open: the
gate gaps of the committed clkgen and pd_leak_budget. power_320 reads
6.07 mW at ff_hot_high_rc, but its row is judged at tt only.

## Cause

The cause is the one of "Rejection below 100 MHz at ss_hot". With 1.62 V of
gate drive the switches' resistance is highest, and the 200 pF DC blocks add
little high-pass rejection 50 MHz below the centre. The fast crossing at
1.62 V misses as well, so the supply matters more here than the process.

## Fix

The swept point of "DC block, coil and switch width" (60 pF blocks, 25.25 nH,
240 µm switches, 240 pF baseband capacitors) gives 23.71 dB at ff_low_hot,
22.74 dB at ss_hot_low_rc and 24.27 dB at ff_hot_high_rc on the schematic.
The row closes once those values are in the cells.

## Runs

```
signoff sim SCRATCH/sweep/crossings/pinned/pinned.toml f100 --corner ff_low_hot --out SCRATCH/sweep/crossings/f100_ff_low_hot -j 1
signoff sim SCRATCH/sweep/crossings/pinned/pinned.toml f100 --corner ss_hot_low_rc --out SCRATCH/sweep/crossings/f100_ss_hot_low_rc -j 1
signoff sim SCRATCH/sweep/grid/variants/d33_w240/variant.toml f100 --corner ff_low_hot --at lcoil=25.25n --at cbb_units=132 --out SCRATCH/sweep/grid/runs/crossings/d33_l25.25n_w240_c132_f100_ff_low_hot -j 1
signoff sim SCRATCH/sweep/grid/variants/d33_w240/variant.toml f100 --corner ss_hot_low_rc --at lcoil=25.25n --at cbb_units=132 --out SCRATCH/sweep/grid/runs/trim/d33_l25.25n_w240_c132_f100_ss_hot_low_rc -j 1
```

`pinned.toml` includes `signoff/crossings/crossings.toml` and takes clkgen and
drv from the commit.

`SCRATCH` in the commands above is a scratch folder outside the project; the runs and
the scratch scripts in it are not kept.
