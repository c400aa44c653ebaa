# Agreement runs over their point budget

## Failure

The agree bench runs the whole macro at the 100 and 320 MHz centres with the
centre tone alone, within 22 000 time points for both runs at each corner
(Design review, R30), and its window must start after the tone has settled
within 0.05 dB. With f434's settings (50 ps maximum step, default
tolerances) the two runs needed about 27 000 points at the slow corners.

## Cause

The baseband capacitors start discharged, so the tone settles with the
band's own time constant, 350 ns at 100 MHz and 306 ns at 320 MHz at the
slow corners (from the model), after a first gate near 60 ns. The switching
edges, not the maximum step, set the step count: 39 points a CLK4X period at
1.28 GHz.

## Fix

Each run stops one period of fc and 0.5 ns after the model's settling time
at its corner, and the bench refuses a record whose window starts earlier.
The 100 MHz run takes a 200 ps maximum step and trtol=20, the 320 MHz run
trtol=10. Against reference runs with trtol=1 and reltol=1e-4 at tt the
centre loss moved by 0.02 dB (100 MHz, 7 421 points against 44 621) and
0.02 dB (320 MHz, 17 401 points against 88 012).

| Corner | Points, both runs | CPU, whole bench |
|---|---|---|
| tt | 20 196 | 142 s |
| ss_cold | 21 662 | 135 s |
| ss_hot | 21 343 | 112 s |
| ff_hot | 19 016 | 97 s |

## Runs

`signoff sim signoff/meinpathfilter.toml agree --corner C` with swbank and
drv extracted. The reference and trial runs used the same decks with their
`tran` line and options changed.
