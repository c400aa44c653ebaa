# Power at 320 MHz with the gate routes

The top level now carries the route from each driver to its bank's gate bus
as a 25 fF load on G1 to G8 (CWG1 to CWG8), the figure that the gate benches
place, until a drawn cell holds the route (Design review, R24). The bank's
gate path is in the generated wire netlist (note "Gate path of the switch
bank").

## Failure

With the route and the gate path, power_320 at tt is 6.124 mW against its
6 mW limit (`signoff sim signoff/meinpathfilter.toml f320 --corner tt`,
c171eea). Without them it was 5.926 mW at 8ced905.

## Cause

One start of the clkgen bench at tt, in scratch decks built from the cells of
that f320 run, splits the 6.10 mW that the clock generator and the drivers
draw at c171eea:

| Load taken away | Saving |
|---|---|
| the 25 fF route on every gate | 0.21 mW |
| every extracted wire capacitance on the bank's gate nets | 0.66 mW |

A probe on one driver put 0.475 mW through its last stage, almost all of it
while the gate rises (0.005 mW of crowbar), and 0.152 mW through its first
stage. The switch gate itself holds about 0.26 pF of the 0.46 pF that each
last stage charges, so the wiring around it is the lever.

## Attempts

Scratch figures are clkgen and driver supply together from one start at tt,
against 6.103 mW for c171eea. Gate figures there are at tt, one start.

| Attempt | Change | Figure | Gate figures, effect |
|---|---|---|---|
| 1 | first stage of every driver 0.7 times | 6.031 mW | fall 91.7 ps against 77.9 ps |
| 2 | retimer output stage (XP9, XN10) 0.7, 0.5 and 0.4 times | 6.064, 6.031, 6.015 mW | at 0.5, gap_min at ff_hot 37.7 ps against 2.9 ps, because slower phase edges reach the driver's high input threshold later on the rise |
| 3 | last-stage pfet 0.8 times | 5.939 mW | rise 165.7 ps against 147.2 ps |
| 4 | bank in 40 fingers of 6 µm | 6.001 mW | fall 79.2 ps |
| 5 | bank in 32 fingers of 7.5 µm | 5.897 mW | fall 83.3 ps |
| 6 | driver with 0.63 µm source strips and drain met2 only at the drain bar | 6.028 mW | fall 76.9 ps |
| 7 | 5 and 6, three poly licons a pair | 5.836 mW | fall 80.7 ps, gap_min at ff_hot 1.4 ps against 2.9 ps |
| drawn | 7 and XP9 at 10.5 µm (1bf8404) | f320: 5.846 mW | below |

Attempts 1 to 3 cost edges or gap that the rows cannot spare. The ratio of
XP9 to XN10 sets the gap: XP9 at 0.95 times widens it by 3.8 ps at ff_hot, and
XN10 at 0.5 times narrows it by 52 ps, so the retimer stage is used only to
re-centre the gap. Drawing changes
were first judged by extraction alone, as switched gate wiring of one bank
(the four gate totals, each adjacent-phase coupling once more) and as the
driver's own output wiring:

| Bank trial, 48 fingers unless given | Switched wiring |
|---|---|
| committed | 314.1 fF |
| drain met1 stopped at the diffusion | 311.7 fF |
| gate buses in met4 | 315.5 fF |
| gate buses 0.3 µm | 304.8 fF |
| A strap 1.5 µm (costs on-resistance) | 294.0 fF |
| 40 fingers of 6 µm | 266.8 fF |
| 32 fingers of 7.5 µm | 219.4 fF |
| 32 fingers, three poly licons (drawn) | 224.9 fF |
| drawn, A strap 2 µm | 216.0 fF |
| drawn, gate buses 0.3 µm | 218.6 fF |

| Driver trial | OUT | drive_n |
|---|---|---|
| committed | 25.04 fF | 10.55 fF |
| drain met2 only at the drain bar | 21.71 fF | 9.39 fF |
| source strips 0.63 µm | 20.82 fF | 10.42 fF |
| both, three via1 at each drain's end (drawn) | 18.21 fF | 9.51 fF |

Wider fingers shorten the row from 232 µm to 155 µm, which takes a third of
the gate bus and of the risers off every gate, and take the gate totals from
71 to 81 fF down to 51 to 58 fF. The driver's drain stripes lay 0.18 µm from
its rail stripes, and the wide source strips move them to 0.35 µm.

## Fix

The bank is drawn in 32 fingers of 7.5 µm with three licons on each pair's
poly bar, the driver with 0.63 µm source strips and drain met2 only at the
drain bar, and XP9 at 10.5 µm. The A strap and the buses keep their widths,
so the shorter row also lowers the on-resistance.

| Row, extracted core | 8ced905, no route | c171eea | 1bf8404 |
|---|---|---|---|
| power_320, tt | 5.926 mW | 6.124 mW | 5.846 mW |
| il_320, tt | 3.194 dB | 3.109 dB | 3.128 dB |
| il_100, ss_hot | 2.444 dB | 2.415 dB | 2.413 dB |
| rej_100_lo, ss_hot | 20.01 dB | 19.79 dB | 19.90 dB |
| rej_100_hi, ss_hot | 18.56 dB | 18.34 dB | 18.45 dB |
| swbank ron, tt and ss_hot | 4.60, 7.30 Ω | 4.60, 7.30 Ω | 4.48, 7.15 Ω |
| drv gate_fall, ss_hot | 78.8 ps | 78.8 ps | 77.0 ps |

The clkgen bench, gates read at the bank's pins from c171eea on:

| Corner | Commit | gap_min | gap_max | fall | rise | drv_power_mw | clkgen_power_mw |
|---|---|---|---|---|---|---|---|
| tt | 8ced905 | 17.17 ps | 19.43 ps | 70.00 ps | 133.48 ps | 5.105 | 1.025 |
| tt | c171eea | 15.31 ps | 17.81 ps | 80.07 ps | 149.74 ps | 5.091 | 1.026 |
| tt | 1bf8404 | 17.79 ps | 19.70 ps | 81.31 ps | 150.17 ps | 4.817 | 1.022 |
| ss_cold | 8ced905 | 35.68 ps | 39.05 ps | 81.92 ps | 183.96 ps | 3.947 | 0.794 |
| ss_cold | c171eea | 33.59 ps | 37.28 ps | 93.35 ps | 197.94 ps | 3.932 | 0.794 |
| ss_cold | 1bf8404 | 37.64 ps | 40.38 ps | 96.23 ps | 194.88 ps | 3.712 | 0.791 |
| ss_hot | 8ced905 | 34.61 ps | 37.90 ps | 89.78 ps | 172.51 ps | 4.054 | 0.832 |
| ss_hot | c171eea | 32.85 ps | 36.49 ps | 105.51 ps | 193.27 ps | 4.037 | 0.832 |
| ss_hot | 1bf8404 | 35.72 ps | 38.58 ps | 108.75 ps | 193.79 ps | 3.811 | 0.829 |
| ff_hot | 8ced905 | 3.73 ps | 5.51 ps | 68.45 ps | 122.90 ps | 6.548 | 1.306 |
| ff_hot | c171eea | 1.55 ps | 3.53 ps | 76.06 ps | 135.09 ps | 6.577 | 1.306 |
| ff_hot | 1bf8404 | 2.84 ps | 4.34 ps | 76.32 ps | 134.91 ps | 6.257 | 1.300 |

power_320 is met with 0.15 mW to spare, short of the 5.8 mW aim. The trials
left (A strap 2 µm, 0.3 µm buses, two licons a pair) would save about 0.04 mW
together and give back on-resistance or gate resistance. gate_fall and
gate_rise now miss at tt as well (note "Gate path of the switch bank"), and
gate_gap_max grows by 1.3 ps at ss_cold with the re-centred gap. The A node
carries 61.9 fF to VSS from the bank instead of 92.2 fF.

## Runs

Every run is on the extracted bank and driver with every other block on its
schematic, under `SCRATCH/gateroute`, named base (8ced905), a (c171eea)
and r2 (1bf8404), each with its commit checked out and `make build` run.

| Figure | Command | Cost |
|---|---|---|
| f320 | `signoff sim signoff/meinpathfilter.toml f320 --corner tt --out SCRATCH/gateroute/NAME_f320_tt` | 17 339 to 17 914 points, 1 min 40 s |
| f100 | `signoff sim signoff/meinpathfilter.toml f100 --corner ss_hot --out SCRATCH/gateroute/NAME_f100_ss_hot` | 10 878 to 10 906 points |
| clkgen | `signoff sim signoff/meinpathfilter.toml clkgen --corner C --out SCRATCH/gateroute/NAME_clkgen_C` | about 1 min 30 s |
| swbank, drv | `signoff run signoff/swbank.toml`, `signoff run signoff/drv.toml` | |
| scratch decks | `SCRATCH/gateroute/attr/go.sh NAME OPTIONS`, one clkgen start to 36 ns in ngspice | about 10 000 points, 17 s |
| extraction trials | `SCRATCH/gateroute/ext/run_wt.py NAME CONSTANTS` and `run_drv.py`, `signoff extract` in a scratch project | 2 s each |

`SCRATCH` in the commands above is a scratch folder outside the project; the runs and
the scratch scripts in it are not kept.
