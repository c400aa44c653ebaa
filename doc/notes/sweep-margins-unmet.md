# No swept point meets every margin

## Failure

Before the core was drawn, every rejection row was to keep 1.5 dB of margin
(19.5 dB) and every loss row 0.5 dB (3.5 dB) at every corner and at
ss_hot_low_rc, with power_320 within 5.4 mW at tt. No point of `make sweep`
(DC block, coil, switch width, baseband capacitor) did all of it. The best
point (60 pF, 25.25 nH, 240 µm, 240 pF) missed on the schematic by 0.08 dB
(il_320 3.58 dB at ff_hot), 0.05 dB (rej_100_hi 19.45 dB at ss_hot_low_rc)
and 0.06 dB in band at ss_hot.

## Cause

The levers pull against each other. The coil raises rej_100_hi and il_320 at
ff_hot together, power stops the switch at 240 µm, and a smaller baseband
capacitor widens the band but lowers rej_100_hi. The first-cut clock
generator also overlapped adjacent gates by 11 ps at ff_hot, so two switches
of a bank conducted together: at ff_low_hot, with a 15 ps gap, il_320 was
3.06 dB against 3.58 dB at ff_hot.

## Fix

The best point was taken, and the gap was left to the rebuilt clock
generator (note "Retimed phase outputs of the clock generator"). The
passives were chosen again on the extracted core with the model (note "Band
at 320 MHz under 5 MHz at the slow corners").

## Runs

`make sweep SWEEP_OUT=SCRATCH/sweep/grid` on the schematic, with every
figure a row of `doc/sweep.csv` that carries its command. `SCRATCH` is a
scratch folder outside the project, and its runs are not kept.
