# Gap at the switch's own turn-on level

## Failure

The mismatch rows judge the gap at the level where one switch turns on at
that corner (Design review, R20), and gate_gap_mismatch_max stays far above
its 25 ps limit at ss_cold in every sample (150 to 171 ps on the extracted
core with the first-cut decoder, 120 to 135 ps on its schematic). The gap rows gate_gap_min and
gate_gap_max judge the same edges at 0.75 V.

## Cause

In this kit the switch turns on well above 0.75 V. The level is found as in
the mismatch bench: the gate voltage at which one 240 µm switch of the bank,
its source at VB (0.3 V) and its drain 50 mV above, carries 100 nA times W/L.
The source sits 0.3 V above the body, which raises the threshold further.

| Corner | Turn-on level |
|---|---|
| tt | 1.019 V |
| ss_cold | 1.094 V |
| ss_hot | 1.010 V |
| ff_hot | 0.965 V |

A falling gate passes the turn-on level before 0.75 V, and a rising gate
passes it after, so the gap at the turn-on level is the gap at 0.75 V plus
the time that both edges take between the two levels. The drivers alone,
fed by one falling and one rising input at the same instant (the driver-pair
deck), give:

| Corner | Gap at 0.75 V | Gap at the turn-on level | Fall, 10 to 90 % | Rise, 10 to 90 % |
|---|---|---|---|---|
| tt | 16.5 ps | 47.1 ps | 68.5 ps | 132.7 ps |
| ss_cold | 21.4 ps | 84.3 ps | 80.5 ps | 184.6 ps |
| ss_hot | 42.8 ps | 87.2 ps | 87.9 ps | 172.4 ps |
| ff_hot | 16.1 ps | 36.7 ps | 66.8 ps | 121.9 ps |

At ss_cold the two levels are 63 ps apart in gap. gate_gap_min asks for at
least 0 ps at 0.75 V and gate_gap_mismatch_max for at most 25 ps at 1.09 V on
the same edges, so together they allow the rise from 0.75 V to 1.09 V and the
fall from 1.09 V to 0.75 V 25 ps in all. Even with edges exactly at their
limits (fall 80 ps and rise 150 ps at ss) the two take about 21 ps and 39 ps,
60 ps in all. Meeting both rows needs gate edges about 2.4 times faster than
the limits, which at this switch width would take drivers of roughly that
size and power_320 far beyond 6 mW.

## Status

gate_gap_mismatch_max stays open in `signoff/pending` with this analysis.
The mismatch rows keep the turn-on level that the kit gives, and
gate_gap_mismatch_min (at ff_hot) is met. The design centres the gap at
0.75 V, as the gap rows ask.

## Runs

The turn-on levels and the driver-pair figures come from `signoff sim
signoff/sweep/drv_pair.toml drv_pair --corner C` (`make drv-pair`), on the
extracted swbank and the extracted driver with the balanced first stage. The
schematic mismatch figures come from `signoff sim signoff/meinpathfilter.toml
clkgen_mc --corner ss_cold --schematic --samples 20` on commit a2b4335.
