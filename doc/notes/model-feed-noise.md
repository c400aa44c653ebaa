# Noise of the bias resistors

## Check

The model counts every resistor as thermal at the corner's temperature,
including the res_high_po feeds and divider of the bias cell. The model bench
checks that the kit's res_high_po does make that noise in ngspice. Its deck
`benches/model_noise.sp` drives one feed of the bias cell with an AC current
and runs a noise analysis at 1 MHz. The output noise there must be 4kT times
the real part of the impedance at that feed (51.4 kΩ at tt, the 50.3 kΩ feed
in series with the divider and tap). The bench prints the ratio as
bias_noise_ratio.

| Corner | bias_noise_ratio |
|---|---|
| tt | 1.000 |
| ss_cold | 1.000 |
| ss_hot | 1.000 |
| ff_hot | 1.000 |

So res_high_po makes the full thermal noise of its resistance at every corner.

## Failure

The first form of the deck stopped with "Noise simulation is not (yet)
supported with 'option KLU'", because the configuration selects KLU for every
run. The deck now sets `.options sparse` after the corner's header, which puts
that run back on the sparse solver.

## Runs

`signoff sim signoff/meinpathfilter.toml model --corner C` for each corner,
with the extracted swbank and drv and every other block on its schematic.
