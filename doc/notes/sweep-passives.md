# DC block, coil and switch width

The sweep chooses 60 pF DC blocks (33 MIM units), a 25.25 nH coil, 240 µm
switches (48 fingers of 5 µm, every driver width scaled by 1.2) and 240 pF
baseband capacitors (132 units). No point of the sweep meets every margin.
This one comes closest, and it misses three of them by less than 0.1 dB:

| Target | Chosen point | Shortfall |
|---|---|---|
| il_320 ≤ 3.5 dB at ff_hot | 3.58 dB | 0.08 dB |
| rej_100_hi ≥ 19.5 dB at ss_hot_low_rc | 19.45 dB | 0.05 dB |
| band figure at ss_hot no narrower than the first cut's (−5.35 dB) | −5.41 dB | 0.06 dB |

Every other margin holds at the four corners and at ss_hot_low_rc. Every row
meets its limit in the specification at every corner and crossing, with at
least 0.33 dB to spare (il_320 at ff_hot_high_rc), where the first cut misses
rej_100_lo at ss_hot by 1.6 dB against the limit itself. power_320 is
5.34 mW at tt. Every figure in this note comes from the schematic. The drivers
and clkgen are those of commit 9340657, and `make sweep` writes every run to
`doc/sweep.csv`.

## Figures of the chosen point

Each cell gives the figure and, in brackets, its margin from 19.5 dB of
rejection or 3.5 dB of loss. The sweep judges the first five columns. The two
other crossings are shown for the crossings review (Design review, R22).

| Row | tt | ss_cold | ss_hot | ff_hot | ss_hot_low_rc | ff_low_hot | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|
| il_100 | 2.76 (+0.74) | 2.45 (+1.05) | 2.50 (+1.00) | 3.07 (+0.43) | 2.85 (+0.65) | 2.93 (+0.57) | 2.71 (+0.79) |
| rej_100_lo | 25.71 (+6.21) | 22.81 (+3.31) | 21.12 (+1.62) | 25.86 (+6.36) | 22.74 (+3.24) | 23.71 (+4.21) | 24.27 (+4.77) |
| rej_100_hi | 24.04 (+4.54) | 21.78 (+2.28) | 19.87 (+0.37) | 22.75 (+3.25) | 19.45 (−0.05) | 20.47 (+0.97) | 23.53 (+4.03) |
| il_320 | 3.37 (+0.13) | 2.67 (+0.83) | 2.87 (+0.63) | 3.58 (−0.08) | 2.76 (+0.74) | 3.06 (+0.44) | 3.67 (−0.17) |
| rej_320_lo | 27.05 (+7.55) | 22.04 (+2.54) | 21.20 (+1.70) | 27.79 (+8.29) | 21.53 (+2.03) | 23.69 (+4.19) | 27.43 (+7.93) |
| rej_320_hi | 28.57 (+9.07) | 23.78 (+4.28) | 23.04 (+3.54) | 28.80 (+9.30) | 23.15 (+3.65) | 24.88 (+5.38) | 29.08 (+9.58) |

il_320 at ff_hot_high_rc (3.67 dB) is worse than at ff_hot, so the crossing
with high passives binds the loss at 320 MHz once it is judged.

## Band

The band figure is the mean of the gains relative to fc at fc − 4 MHz and
fc + 4 MHz, from the offcentre benches (five tones on a 4 MHz grid, the last
250 ns of a 650 ns record). A narrower band gives a more negative figure.
The first cut was run through the same decks in the same sweep. On the
first cut at ss_cold, a window 50 ns earlier gives gains within 0.05 dB of
these, so the baseband capacitors have settled.

| Centre and corner | First cut | Chosen point | −4 and +4 MHz, chosen point |
|---|---|---|---|
| 100 MHz, ss_hot | −5.35 dB | −5.41 dB | −6.58 and −4.24 dB |
| 100 MHz, ss_cold | −5.30 dB | −5.38 dB | −6.62 and −4.15 dB |
| 320 MHz, ss_hot | −6.45 dB | −6.22 dB | −8.33 and −4.11 dB |
| 320 MHz, ss_cold | −6.36 dB | −6.22 dB | −8.50 and −3.95 dB |

The band at 100 MHz is 0.06 to 0.08 dB narrower than the first cut's, and
the band at 320 MHz is wider.

## Why this point

Four figures pull against each other, and each lever helps some of them.

- rej_100_lo at ss_hot needs small DC blocks. At 240 µm and 25 nH it is
  21.12 dB with 60 pF, 19.61 dB with 80 pF, 18.80 dB with 100 pF and
  17.98 dB with 140 pF.
- rej_100_hi at ss_hot rises by about 0.28 dB for each nH of coil and by
  about 0.7 dB for each 20 µm of switch. At 60 pF and 240 µm it is 18.45 dB
  at 20 nH, 19.18 dB at 22.5 nH and 19.89 dB at 25 nH.
- il_320 at ff_hot rises by about 0.08 dB for each nH of coil. At 60 pF and
  240 µm it is 3.37 dB at 22.5 nH, 3.57 dB at 25 nH and 4.04 dB at 30 nH.
- Smaller DC blocks narrow the band (Design review, R16), and smaller baseband
  capacitors widen it. At 50 MHz from fc a 251 pF capacitor is 12.7 Ω, close
  to the switch's own resistance, so a smaller one also costs rejection. At
  60 pF, 25 nH and 240 µm, going from 251 pF to 220 pF moves the band figure
  at ss_hot from −5.68 dB to −4.91 dB, and rej_100_hi at ss_hot_low_rc from
  19.55 dB to 19.03 dB.

The switch is the widest that the power margin allows. power_320 at tt is
4.62 mW at 200 µm, 4.99 mW at 220 µm, 5.35 mW at 240 µm and 5.71 mW at
260 µm, so 260 µm was dropped before the screen. With the blocks at 60 pF and
the switch at 240 µm, the coil and the baseband capacitor were trimmed
together until il_320 at ff_hot, rej_100_hi at ss_hot_low_rc and the band
figure miss by nearly the same amount. The same trim at 80 pF gave 24.75 nH
and 247 pF, with misses of 0.09 dB on il_320 and on rej_100_hi and 0.07 dB on
the band. The 60 pF point keeps 1.62 dB on rej_100_lo at ss_hot, where the
80 pF point keeps 0.09 dB, so the 60 pF point is chosen.

The failure note "No swept point meets every margin" gives the cause and
what can close it.

## How the sweep runs

`make sweep` runs `scripts/sweep.py`, which writes variants of dcblk, swbank
and drv from the committed files, takes clkgen and drv from the commit so that
work in the tree does not reach the runs, and reaches them through a variant
configuration that includes `signoff/sweep/offcentre.toml` and the crossing
corners of `signoff/crossings/crossings.toml`. The coil and the baseband
capacitor are the top level's `lcoil` and `cbb_units`, given with `--at`.
Each stage estimates its CPU time before it starts and stops the sweep if the
whole would pass 6 CPU-hours.

| Stage | Runs | What runs | Time points | CPU |
|---|---|---|---|---|
| power | 4 | f320 at tt for 200, 220, 240 and 260 µm | 71 386 | 7.0 min |
| screen | 60 | f100 at ss_hot over 60, 80, 100, 140 and 200 pF, 20 to 35 nH in steps of 5 nH and 200 to 240 µm | 664 263 | 50.5 min |
| loss | 13 | f320 at ff_hot for every point that holds its f100 margins at ss_hot | 232 320 | 19.3 min |
| refine | 4 | both benches at a coil halfway to the next, for the two best points, because none held both | 57 994 | 4.5 min |
| corners | 32 | both benches at every corner and ss_hot_low_rc for the three best, and the band at ss_hot and ss_cold with the first cut's | 485 259 | 41.3 min |
| cbb | 24 | the two best again with 220 pF, because their band was narrower | 357 049 | 30.0 min |
| trim | 24 | the coil and capacitor trimmed at 60 pF and at 80 pF | 357 083 | 28.1 min |
| band320 | 6 | the band at 320 MHz for the chosen point and the first cut | 180 784 | 14.4 min |
| crossings | 4 | the chosen point at ff_low_hot and ff_hot_high_rc | 57 314 | 4.1 min |

The 171 runs took 2 463 452 time points and 3.32 CPU-hours, about 5 ms a
point with three runs at a time. Two band320 runs belong to the 80 pF point,
chosen before the trim, and are marked as such in the table. No run failed.
Finished runs are kept in the output folder with a fingerprint of their
input files and are taken again only while those files are unchanged, so
`make sweep` after a change to clkgen or drv in the commit runs the sweep
again from the start.

The runs of this note are in `SCRATCH/sweep/grid` and were made by
`make sweep SWEEP_OUT=SCRATCH/sweep/grid SWEEP_JOBS=2`, then
`SWEEP_JOBS=3` for the later stages. Each run's command is in its
`result.json`. The chosen point's f100 at ss_hot, for example, is

```
signoff sim SCRATCH/sweep/grid/variants/d33_w240/variant.toml f100 --corner ss_hot --at lcoil=25.25n --at cbb_units=132 --out SCRATCH/sweep/grid/runs/trim/d33_l25.25n_w240_c132_f100_ss_hot -j 1
```

`SCRATCH` in the commands above is a scratch folder outside the project; the runs and
the scratch scripts in it are not kept.
