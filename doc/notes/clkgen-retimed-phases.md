# Retimed phase outputs of the clock generator

## Design

The Johnson ring and four phase retimers run on the same rising CLK4X edge.
Each phase is decoded from the ring, held in a static master-slave flop and
driven out through two inverters, so both edges of a phase leave from a
CLK4X edge through the slave gate and the same two inverters. The switch-gate
driver's first stage is balanced, and only its last stage is skewed (36 µm
nfet for the early fall, 64 µm high-threshold pfet for the late rise).

The input buffer, the two-flop retiming of `run` (`first`, `second`), the held
reset and the static `running` flag are as before. A fifth latch sets
`enable` while CLK4X is low after `second` is set. `enable` opens the clock
gate, so the first pulse of `ring_clock` is whole. The NOR that makes
`ring_clock` starts from `clock_n` and the NAND that makes `ring_clock_n`
from `clock`, one stage later. The NOR is sized slow and the NAND fast, and
the two cross within 20 ps of each other at every corner.

While `enable` is low, the ring is held at q1..q4 = 0110, the state that
decodes phase 1, and every retimer slave is held low. Each decoder is the
NAND of the two ring outputs that are high in its phase and of `second`, so
every decoder output and every master is high until `second` is set. A
retimer passes its phase one period after the ring reaches it, so the first
retimer output is a whole phase 1 and no phase can pulse before it.

The pull-ups of the masters' inverters and of the output stages are off in
power-down. They are fed through one 64 µm high-threshold header (XP21),
which opens with `second`, a period before the first clock. The output
stage's first pull-up (XP8 in `clkgen_retimer`) is also high-threshold, so
the rise and the fall of each phase carry one high-threshold pull-up. Note
that `retimer_supply` floats below VDD in power-down, as the phase supplies
of the first cut did. It stores nothing and no device conducts from it.

| Stage | Devices | Sizes (µm) |
|---|---|---|
| Input buffer | XP1, XN1 and XP2, XN2 | 4 and 2, then 2 and 1 |
| Clock gate, NOR | XP3, XP4 stacked, XN3, XN4 | 6, 6, 1.5, 0.42 |
| Clock gate, NAND | XP5, XP6, XN5, XN6 stacked | 3, 0.42, 5, 5 |
| Ring flop (`clkgen_tspc`) | input, precharge, output | 0.84 and 0.42, 0.84 and 1, 1 and 1 stacked |
| Decoder (three-input NAND) | pfets, nfet stack | 0.84, 0.84, 0.42, three of 1 |
| Retimer master | gate, inverter, keeper | 0.42 and 0.84, 2 and 1, 0.42 |
| Retimer slave | gate, keeper, reset | 1 and 1.5, 0.42, 0.42 |
| Retimer output | XP8 (high-threshold), XN9, then XP9, XN10 | 3.25 and 1.5, then 11 and 4 |
| Header | XP21, high-threshold | 64 |
| Driver first stage | XP1, XN1 | 10 and 3.3 (XN1 was 4) |
| Driver last stage | XP2 (high-threshold), XN2 | 64 and 36 |

XN1 of the driver was reduced from 4 µm to 3.3 µm, so at tt drive_n falls
104 ps after PH rises and rises 102 ps after PH falls. You must change the
driver in `ip/drv.spice` and `layout/drv.py` together and run `make layout
extracted` afterwards.

At ss_cold and 1.736 GHz the ring, the decoder and the master settle before
the next clock edge. The one-start cut of the clkgen bench at that frequency
gave divider_start 1 and a gap of 32.9 to 36.0 ps.

## Results

Every figure is from the extracted switch bank and driver, with the clock
generator and every other block on its schematic. The clkgen bench takes its
rows over nine start cases. The ninth starts CLK4X 20 µs after `run`. Its
step was bounded only by 1 ns, and with the default tolerances ngspice
stepped through the gate edges coarsely enough to read them slow (gate fall
93.3 ps against 81.9 ps at ss_cold). A 100 ps bound did not help, but the
same case with a 0.3 µs wait and 4 ps steps gave 81.9 ps and gaps of 35.7 to
38.8 ps, as the running starts do. The clkgen bench now sets trtol=1 and
reltol=1e-4, and the ninth case then reads 81.9 ps and 35.7 to 38.7 ps at
ss_cold. The first table was made before that fix and the second gives the
eight running starts alone. In all nine start cases at every corner of the
table, no other gate rose above 5 mV before the first phase 1, and the first
phase 1 was 734 to 777 ps wide at 0.75 V (one CLK4X period is 781 ps).

| Corner | divider_start | gap_min_ps | gap_max_ps (≤ 25) | fall_ps (≤ 80) | rise_ps (≤ 150) |
|---|---|---|---|---|---|
| tt | 1 | 17.2 | 19.2 | 75.1 | 137.3 |
| ss_cold | 1 | 34.2 | 41.2 | 93.3 | 188.9 |
| ss_hot | 1 | 33.5 | 42.5 | 101.5 | 179.0 |
| ff_hot | 1 | 3.75 | 6.69 | 72.2 | 125.7 |
| ff_low_hot | 1 | 22.0 | 28.3 | 86.7 | 157.9 |

| Corner, starts 0 to 7 | gap_min_ps | gap_max_ps | fall_ps | rise_ps |
|---|---|---|---|---|
| tt | 17.2 | 19.2 | 70.1 | 133.4 |
| ss_cold | 35.7 | 39.0 | 81.9 | 183.9 |
| ss_hot | 34.7 | 37.9 | 89.7 | 172.4 |
| ff_hot | 3.75 | 5.44 | 68.5 | 122.9 |
| ff_low_hot | 22.0 | 24.3 | 78.9 | 151.9 |

| Figure | Bench, corner | Value | Limit |
|---|---|---|---|
| clkgen_power_mw | clkgen, tt (1.28 GHz) | 1.026 mW (0.905 mW for the first cut) | |
| drv_power_mw | clkgen, tt | 5.105 mW (5.096 mW for the first cut) | |
| power_mw | f320, tt | 5.926 mW | 6.0 mW |
| il_db | f320, tt | 3.19 dB | 4 dB |
| il_db | f434, ss_cold | 3.56 dB | 5 dB |
| logic_leak_ua | leak, ff_hot | 0.467 µA (clkgen 0.462, drivers 0.005) | 0.8 µA |
| idd_ua | pd, ff_hot | 2.06 µA | 4 µA |
| node_rail_mv | pd, ff_hot | 0.24 mV (worst node `ring_clock`) | 50 mV |

The pd bench watches every master, slave and output node of the four
retimers, the decoder outputs, the ring's fronts, middles and outputs, both
clock-gate outputs and every latch output.

## Spread of the gap

The gap at 0.75 V still grows by about 30 ps from ff_hot to the slow
corners, so gate_gap_max is missed at ss_cold, ss_hot and ff_low_hot while
gate_gap_min keeps 3.75 ps at ff_hot. The spread was split by stage in a
one-start run of the clock generator and drivers (30 ns, start offset 0,
extracted bank, driver on its schematic with 25 fF on its output). Each
column is the time from one phase's falling edge to the next phase's rising
edge, at VDD/2 on the phase outputs and the drivers' inner nodes and at 0.75 V
on the gates. The stage columns are the differences.

| Corner | Phase outputs | Driver first stage | Driver last stage | Gate gap |
|---|---|---|---|---|
| tt | −4.5 ps | −0.1 ps | +20 ps | 15.0 to 16.9 ps |
| ss_cold | +0.8 ps | −16.6 ps | +52 ps | 35.4 to 38.5 ps |
| ff_hot | −15.1 ps | +10.3 ps | +8 ps | 2.1 to 3.7 ps |

The last stage gives most of the spread. Its high-threshold pfet turns on
late in the fall of its input at 1.62 V and −40 °C and must then charge the
gate to 0.75 V, while the nfet turns on early in the rise and has less of the
swing to discharge at 1.62 V than at 1.98 V. The first stage takes up about a
third of it, and the phase outputs add back about half of that.

The same run was repeated with other driver sizes (first-stage pfet and nfet,
last-stage pfet and nfet, in µm):

| Driver | ff_hot | tt | ss_hot | ss_cold | ff_low_hot | Driver power at tt |
|---|---|---|---|---|---|---|
| 10, 3.3, 64, 36 (committed) | 2.1 to 3.7 ps | 15.0 to 16.9 ps | 30.4 to 33.2 ps | 35.4 to 38.5 ps | 19.3 to 21.5 ps | 4.94 mW |
| 10, 3.3, 80, 36 | −6.6 to −5.1 ps | 4.6 to 6.3 ps | 17.1 to 19.6 ps | 18.2 to 20.8 ps | 7.9 to 9.9 ps | 5.13 mW |
| 10, 3.3, 80, 44 | 5.1 to 6.6 ps | 17.0 to 18.8 ps | 33.4 to 35.9 ps | 30.1 to 32.7 ps | 20.8 to 22.8 ps | 5.27 mW |
| 16, 5.3, 64, 36 | −2.6 to −1.1 ps | 12.9 to 14.7 ps | 23.5 to 25.9 ps | 47.5 to 50.4 ps | 15.1 to 17.1 ps | 4.98 mW |
| 7, 2.3, 64, 36 | 4.3 to 6.1 ps | 17.6 to 19.8 ps | 41.7 to 44.7 ps | 29.5 to 32.8 ps | 23.9 to 26.4 ps | 4.91 mW |
| 14 high-threshold, 3.3, 64, 36 | −2.4 to −0.8 ps | 19.9 to 21.9 ps | 33.9 to 36.7 ps | 32.7 to 35.7 ps | 9.4 to 11.6 ps | 4.96 mW |

A wider last-stage pfet narrows the spread to about 27 ps, but at 80 µm it
adds about 0.19 mW and takes power_320 (5.93 mW) past its 6 mW limit. A
standard-threshold last-stage pfet of 48 µm gave a spread of 27 ps, gate
edges like those of the 64 µm high-threshold one and 0.18 mW less, but
standard pfets leak about 57 nA/µm at ff_hot, about 22 µA for eight drivers
without a header in series. A
high-threshold first-stage pfet, which puts one high-threshold pull-up in each
of the gate's two paths, left the spread at 38 ps. Retimer output stages
with a 14 µm high-threshold second pull-up in place of the shared header gave
28 ps (XP8 at 3.25 µm) and 20 ps (XP8 at 3.0 µm), but with the phase rising
11 ps and 19 ps before it falls at tt, so they help only by skewing the
retimer.

The retimer's own pull-up XP8 was also tried on the extracted core, in the
one-start cut of the clkgen bench (start offset 0, 22 ns, four periods). The
retimer lead is the time by which PH rises before it falls after its own
clock edge, at tt.

| XP8 | Driver XP2 | Retimer lead | ff_hot | tt | ss_hot | ss_cold | ff_low_hot |
|---|---|---|---|---|---|---|---|
| 3.0 µm | 64 µm | 13 ps | −0.7 to 1.4 ps | 8.9 to 11.4 ps | 23.1 to 26.9 ps | 23.2 to 27.1 ps | 17.2 to 20.0 ps |
| 3.25 µm, committed | 64 µm | 5.5 ps | 3.8 to 5.4 ps | 17.2 to 19.2 ps | 34.7 to 37.9 ps | 35.7 to 39.0 ps | 22.0 to 24.3 ps |
| 3.4 µm | 64 µm | 1.3 ps | 5.5 to 7.2 ps | 21.5 to 23.5 ps | 40.5 to 43.8 ps | 42.3 to 45.6 ps | 23.7 to 26.0 ps |
| 3.0 µm | 60 µm | 13 ps | 2.3 to 4.0 ps | 12.5 to 14.5 ps | 27.9 to 31.2 ps | 29.3 to 32.7 ps | 21.2 to 23.6 ps |

A narrower XP8 delays the fall of every phase more at the slow corners than at
ff_hot, so it takes up part of the driver's spread. It does so only by making
PH rise before it falls at tt, which the matched path was meant to avoid. A
retimer with XP8 at 2.6 µm and a second inverter of 14 µm and 3.5 µm put every
corner between −52 and −30 ps, a spread of 22 ps, but no stage that shifts the
whole set back up without widening it again was found. The committed sizes
keep the retimer within 6 ps of matched at tt and centre gate_gap_min at
ff_hot. The gap window stays open.

## Failures met on the way

| Failure | Cause | Fix |
|---|---|---|
| The leak bench gave 2.48 µA for the clock generator | Standard pfets that are off in power-down leak about 57 nA/µm at ff_hot, against 0.1 nA/µm for a high-threshold pfet and 0.05 nA/µm for an nfet, and the output stages and master inverters left more than 40 µm of them with VDD across | Feed those pull-ups through the shared header, gate every decoder with `second` so no master or slave gate holds VDD across it, and give the slave keeper a high-threshold pull-up |
| A retimer clocked by its own NOR and NAND never captured at ss_cold | A 1 µm pfet raised the retimers' inverted clock to only 0.8 to 1.4 V in half a period | Size the clock gate for its load and drive the ring and the retimers from the same pair |
| With the decoder as a NOR of ring outputs the master settled at about 1.0 V at ss_cold | The NOR's stacked pfets charged a 4 µm master inverter through the master gate too slowly | Decode with a three-input NAND into a lighter master |
| With a 24 µm header the phase rose 50 ps slower than it fell at ss_cold | A high-threshold device at −40 °C and 1.62 V | Widen the header to 64 µm; its gate does not switch |
| The clock generator drew 1.12 mW at tt | Separate clock gates for the ring and the retimers, and the ring's stages sized for the old decoder loads | Share the clock gate, shrink the ring's flops and the buffer's second stage, which gave 1.02 mW |

## Runs

Each figure comes from `signoff sim CONFIG BENCH --corner C` in the project root with this design, swbank and
drv extracted (`make build`, then `make layout extracted` after the driver
change).

| Figures | CONFIG and BENCH |
|---|---|
| clkgen rows and power at tt, ss_cold, ss_hot, ff_hot | `signoff/meinpathfilter.toml clkgen` |
| clkgen rows at ff_low_hot | `signoff/crossings/crossings.toml clkgen` |
| power_mw and il_db at tt | `signoff/meinpathfilter.toml f320` |
| il_db at ss_cold | `signoff/meinpathfilter.toml f434` |
| logic_leak_ua at ff_hot | `signoff/meinpathfilter.toml leak` |
| idd_ua and node_rail_mv at ff_hot | `signoff/meinpathfilter.toml pd` |

The first-cut power figures come from the clkgen bench at tt on commit
a2b4335. The starts-0-to-7 table runs `python3 -m meas.clock --files
'clkgen_[0-7].txt'` on the same clkgen records. The sizing table and the
1.736 GHz check, the split by stage and the driver sizes used one-start
copies of the clkgen bench that are not kept in the project.
