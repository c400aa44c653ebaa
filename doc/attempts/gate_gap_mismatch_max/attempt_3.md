# Bank in 32 fingers and XP9 at 10.5 µm

The bank redrawn in 32 fingers of 7.5 µm with three poly licons a pair, the retimer's XP9 at 10.5 µm to re-centre the gap at 0.75 V.

| Corner | least of the 20 samples | greatest of the 20 samples |
|---|---|---|
| ss_cold | 98.6 ps | 115.3 ps |

Missed in every sample. With gate_gap_min holding 0 ps at 0.75 V, both edges take about 60 ps between 0.75 V and the turn-on level even at the gate_fall and gate_rise limits, so this row needs gate edges about 2.4 times faster than those limits.

Run: `signoff run signoff/meinpathfilter.toml` in the `.ci/run` of commit 4b3b17b (note "Gap at the switch's own turn-on level").
