# Power at 320 MHz with the gate routes

## Failure

With the 25 fF route from each driver to its bank's gate bus in the top level
(Design review, R24) and the bank's gate path in the wire netlist (note
"Gate path of the switch bank"), power_320 at tt read 6.124 mW against its
6 mW limit (commit c171eea). Without them it was 5.926 mW (8ced905).

## Cause

Of the 6.10 mW that the clock generator and drivers drew, the routes took
0.21 mW and the extracted wiring on the bank's gate nets 0.66 mW. The switch
gate holds about 0.26 pF of the 0.46 pF that each driver's last stage
charges, so the wiring around it is the lever.

## Attempts

Clock generator and driver supply from one clkgen start at tt, against
6.103 mW:

| Change | Supply | Cost |
|---|---|---|
| driver first stage 0.7 times | 6.031 mW | fall 91.7 ps against 77.9 ps |
| retimer output stage 0.5 times | 6.031 mW | gap_min at ff_hot 37.7 ps against 2.9 ps |
| last-stage pfet 0.8 times | 5.939 mW | rise 165.7 ps against 147.2 ps |
| bank in 40 fingers of 6 µm | 6.001 mW | fall 79.2 ps |
| bank in 32 fingers of 7.5 µm | 5.897 mW | fall 83.3 ps |
| driver with 0.63 µm source strips, drain met2 only at the bar | 6.028 mW | fall 76.9 ps |
| the last two, three poly licons a pair | 5.836 mW | fall 80.7 ps |

## Fix

The bank is drawn in 32 fingers of 7.5 µm with three licons on each poly bar,
which shortens the row from 232 µm to 155 µm and cuts the switched gate
wiring of a bank from 314 to 225 fF. The driver takes the narrower drain
wiring, and the retimer's XP9 goes to 10.5 µm to re-centre the gap (commit
1bf8404).

| Row, extracted core | c171eea | 1bf8404 |
|---|---|---|
| power_320, tt | 6.124 mW | 5.846 mW |
| rej_100_hi, ss_hot | 18.34 dB | 18.45 dB |
| swbank ron, ss_hot | 7.30 Ω | 7.15 Ω |
| gate_fall, ss_hot | 105.5 ps | 108.8 ps |
| gate_rise, ss_cold | 197.9 ps | 194.9 ps |
| gate_gap_min, ff_hot | 1.55 ps | 2.84 ps |

power_320 is met with 0.15 mW to spare. gate_fall and gate_rise stay out of
reach (note "Gate load of the drawn core").

## Runs

`signoff sim signoff/meinpathfilter.toml f320 --corner tt` and `... clkgen
--corner C` at c171eea and 1bf8404 with swbank and drv extracted. The
attempts used one-start scratch copies of the clkgen bench (about 10 000
points each) and `signoff extract` of trial drawings, which are not kept.
