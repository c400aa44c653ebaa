# Agreement runs over their point budget

## Failure

The agreement bench runs the whole macro at the 100 and 320 MHz centres with
the centre tone alone, within 22 000 time points for both runs at each
corner, and its window must start after the tone has settled within 0.05 dB.
In the first form of its decks (f434's settings, 50 ps maximum step, default
tolerances) the two runs needed about 27 000 points at the slow corners.

## Cause

The baseband capacitors start discharged, so the centre tone settles with
the band's own time constant. The model's settling time from the first switch
gate to 0.05 dB, taken period by period as the bench takes its window, is:

| Corner | 100 MHz | 320 MHz |
|---|---|---|
| tt | 310 ns | 259 ns |
| ss_cold | 350 ns | 306 ns |
| ss_hot | 350 ns | 306 ns |
| ff_hot | 290 ns | 228 ns |

The first gate rises 59 to 62 ns after the start, because the sequencer
raises run on the test rig's third CLK40 edge at 53 ns. The runs therefore
last about 430 ns and 370 ns at the slow corners.

The switching edges, not the maximum step, set the step count. At 1.28 GHz
CLK4X a run takes 39 points in every CLK4X period, and 19 421 points for
400 ns with a 200 ps maximum step against 19 697 with 50 ps. At 400 MHz it
takes 56 points a period with a 200 ps maximum step, and a 500 ps maximum
step saves only 2 %. A larger print step changed nothing.

## Fix

Each run stops one period of fc and 0.5 ns after the model's settling time
at its corner, counted from the latest first gate (62 ns at 100 MHz and 58 ns
at 320 MHz), and the bench refuses a record whose window starts before the
first gate plus the settling time. The 100 MHz run takes a 200 ps maximum
step and both runs loosen the truncation-error control, checked against
reference runs with trtol=1 and reltol=1e-4 at tt:

| Centre | Settings | Points | Centre loss |
|---|---|---|---|
| 100 MHz, 450 ns | reference, 50 ps maximum step | 44 621 | 2.716 dB |
| | default, 50 ps | 13 364 | 2.732 dB |
| | default, 200 ps | 9 678 | 2.732 dB |
| | trtol=20, 200 ps (used) | 7 421 | 2.738 dB |
| 320 MHz, 400 ns | reference, 50 ps maximum step | 88 012 | 3.123 dB |
| | default, 50 ps | 19 697 | 3.144 dB |
| | trtol=10, 50 ps (used) | 17 401 | 3.105 dB |
| | trtol=14, 50 ps | 17 577 | 3.121 dB, but 3.068 dB at 380 ns |
| | trtol=20, 50 ps | 15 502 | 3.047 dB |

The settings used read the loss as closely as the default does. With a
two-period window, 2 ns of margin and one first-gate time for both centres,
the two runs took 20 771 points at tt and 22 189 at ss_cold. With a
one-period window, 0.5 ns of margin and each centre's own first-gate time
they take:

| Corner | Points, both runs | CPU in ngspice, whole bench |
|---|---|---|
| tt | 20 196 | 142 s |
| ss_cold | 21 662 | 135 s |
| ss_hot | 21 343 | 112 s |
| ff_hot | 19 016 | 97 s |

The window then starts 0.7 to 3.5 ns after the settling time, so a later
sequencer or a slower band makes the bench refuse its record rather than
read an unsettled loss.

## Runs

`signoff sim signoff/meinpathfilter.toml agree --corner C` with the extracted
swbank and drv and every other block on its schematic. The reference and
trial runs used the same decks with their `tran` line and options changed.
