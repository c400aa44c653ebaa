# Route resistance at ss_hot

The top level places a kit metal resistor on every route of a bank, sized from
the floorplan estimate. In bank 1 these are RA1 (met5, 100 µm by 20 µm, from
node A to the switches), RA11 to RA14 (met4, 120 µm by 20 µm, from each switch
to its capacitor array) and RGA (met3, 200 µm by 50 µm, the ground return of
the arrays). Bank 2 has the same set (RB1, RB11 to RB14, RGB). The switch that
conducts sees one of each in series. At ss_hot (res high, 85 °C) the kit's sheet
resistances and temperature coefficients put them at 0.19 Ω, 0.38 Ω and
0.25 Ω, so each path carries about 0.82 Ω beside a schematic switch of
7.7 Ω (the layout note "Switch on-resistance at the slow corners").

## Effect on the filter

f100 was run at ss_hot once as committed and once with the ten route
resistors of each bank removed and their nodes joined (SA to A, SA1..SA4 to
CA1..CA4, GA to VSS, and the same on the B side). Both runs are on the
schematic, with clkgen and drv taken from commit 9340657.

| Row | With routes | Routes shorted | Cost of the routes |
|---|---|---|---|
| il_100 | 1.947 dB | 1.970 dB | −0.02 dB |
| rej_100_lo | 16.43 dB | 17.28 dB | 0.86 dB |
| rej_100_hi | 18.53 dB | 19.55 dB | 1.02 dB |

Far from fc each bank is a shunt of its switch, its routes and its baseband
capacitor, so the rejection follows that impedance. The 0.82 Ω add about a
tenth to the switch and take about 1 dB from both rejection rows, while the
loss at fc falls by 0.02 dB. You should expect each further 0.1 Ω in the path
to cost roughly 0.12 dB of rejection at ss_hot. The drawn bank's own wires
come to about 1.05 Ω a path at ss_hot in the same layout note, which by this
ratio would take about 1.3 dB, most of the 1.5 dB of rejection margin that
the schematic keeps for the extracted core.

## Runs

Both runs are in `SCRATCH/sweep/route`. The configuration `routed.toml`
includes `signoff/meinpathfilter.toml` and takes clkgen and drv from commit
9340657. `shorted.toml` adds the top level `top_shorted.spice` as a cell in
place of the committed one.

| Case | Command | Time points | CPU |
|---|---|---|---|
| with routes | `signoff sim SCRATCH/sweep/route/routed.toml f100 --corner ss_hot --out SCRATCH/sweep/route/routed -j 1` | 11 057 | 47 s |
| routes shorted | `signoff sim SCRATCH/sweep/route/shorted.toml f100 --corner ss_hot --out SCRATCH/sweep/route/shorted -j 1` | 11 054 | 45 s |

`SCRATCH` in the commands above is a scratch folder outside the project; the runs and
the scratch scripts in it are not kept.
