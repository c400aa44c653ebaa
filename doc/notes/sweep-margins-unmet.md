# No swept point meets every margin

## Failure

Before the core is drawn, every rejection row must keep 1.5 dB of margin
(19.5 dB) and every loss row 0.5 dB (3.5 dB) at every corner and at
ss_hot_low_rc. The band must also be no narrower than the first cut's at
ss_hot, and power_320 must stay within 5.4 mW at tt. The sweep of DC block,
coil, switch width and baseband capacitor (`make sweep`, see "DC block, coil
and switch width") found no point that does all of this. The best point
(60 pF, 25.25 nH, 240 µm, 240 pF) misses by small amounts on the schematic:

| Target | Figure | Shortfall |
|---|---|---|
| il_320 ≤ 3.5 dB at ff_hot | 3.58 dB | 0.08 dB |
| rej_100_hi ≥ 19.5 dB at ss_hot_low_rc | 19.45 dB | 0.05 dB |
| band figure ≥ −5.35 dB at ss_hot | −5.41 dB | 0.06 dB |

At the crossing ff_hot_high_rc, which the margin does not cover, il_320 is
3.67 dB.

## Cause

The levers pull against each other. A larger coil and a wider switch raise
rej_100_hi, but the coil raises il_320 at ff_hot, and power_320 stops the
switch at 240 µm (5.35 mW, against 5.71 mW at 260 µm). Small DC blocks hold
rej_100_lo but narrow the band. A smaller baseband capacitor widens the band
again but lowers rej_100_hi, because at 50 MHz from fc its reactance is
close to the switch's resistance.

The loss at 320 MHz is worst at ff_hot, where the switches are strongest.
The crossings point to the phase overlap of the committed clkgen as the
reason. At ff_hot adjacent switch gates overlap by 11 ps (gate_gap_min
−11.1 ps), so two switches of a bank conduct together for part of each
period. At ff_low_hot (ff, 1.62 V) the gap is +15 ps, and il_320 is lower
although the switches are weaker:

| Design | il_320 at ff_low_hot | il_320 at ff_hot |
|---|---|---|
| first cut | 3.21 dB | 3.73 dB |
| chosen point | 3.06 dB | 3.58 dB |

The gaps of 24 to 36 ps at ss_hot likewise leave node A to follow the
source between phases, which lowers the rejection at the slow corners.

## Fix

The passives cannot close the last 0.1 dB alone. The rebuilt clkgen, whose
gap is to stay within 0 to 25 ps at every corner, is expected to give il_320
at ff_hot and the slow-corner rejection the room they lack. When it is
committed, `make sweep` runs again from the start, because each run carries a
fingerprint of the cells that it used. Until then the chosen point is the
best of the sweep.

## Runs

The runs are in `SCRATCH/sweep/grid`, made by `make sweep
SWEEP_OUT=SCRATCH/sweep/grid` (schematic). The first cut's crossing figures
come from `make crossings` (see "Crossings"), and its figure at ff_hot from the
sign-off run under "Results" in the project overview. Each figure of the
chosen point is a row of `doc/sweep.csv`, and each run's command is in its
`result.json`, for example:

```
signoff sim SCRATCH/sweep/grid/variants/d33_w240/variant.toml f320 --corner ff_hot --at lcoil=25.25n --at cbb_units=132 --out SCRATCH/sweep/grid/runs/trim/d33_l25.25n_w240_c132_f320_ff_hot -j 1
signoff sim SCRATCH/sweep/grid/variants/d33_w240/variant.toml f100 --corner ss_hot_low_rc --at lcoil=25.25n --at cbb_units=132 --out SCRATCH/sweep/grid/runs/trim/d33_l25.25n_w240_c132_f100_ss_hot_low_rc -j 1
```

`SCRATCH` in the commands above is a scratch folder outside the project; the runs and
the scratch scripts in it are not kept.
