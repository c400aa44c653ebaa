# Rejection below 100 MHz at ss_hot

## Failure

At the 100 MHz centre the rejection of the tone 50 MHz below is 16.4 dB at
ss_hot against the 18 dB limit, with 25 nH and 251 pF, in the sign-off run of
the first cut (schematic). The other corners pass, with 20.0 dB at tt and
18.2 dB at ss_cold.

## Cause

The swept passives cannot close it. Over the whole sweep (10 to 25 nH, 200 and
251 pF, run before the driver's last stage was changed) the row at ss_hot
moves only from 15.6 dB to 16.7 dB, while the loss at 320 MHz limits the coil
to about 25 nH at ff_hot (3.77 dB there). At ss_hot the
switches have 1.62 V of gate drive at 85 °C, so their on-resistance is the
highest of all corners, and the gaps between phases are 24 to 36 ps,
during which node A follows the source.

## Status

The row stays on the pending list. The next steps are lower on-resistance at
ss (a wider switch, whose gate charge is weighed against the driver power
budget) and the per-phase retiming that removes the gap's corner spread.
