# Clock generator: running clears when CLK4X stops

## Design

`running` is a static latch. Raw `run` low clears it, as before, and so does
a missing phase. Phases 1 and 3 each discharge a node (`seen1_n`, `seen3_n`)
through the minimum nfet that already balanced the load of the set device on
PH4, so the phase outputs carry the same load as before. Two long pfets in
series (0.42 µm wide, 16 µm long) pull each node back up, and a pfet gate
capacitor (2 µm wide, 1.5 µm long) sets its time constant. When CLK4X stops, at most one phase stays high, so at
least one of the two nodes rises. A NOR of the two nodes (`stale_n`) then
turns on a 1.5 µm pfet that clears the latch.

The latch is set while PH4 is high, `stale_n` is high and the ring holds the
state of phase 1 (q2 and q3 high). The last condition keeps the phases that
come out before the ring is legal again from setting it, for example the
period after a pause in which all four phases are high. In a logic model
of all 16 ring patterns, with each phase held through the pause, the latch
is set only by a PH4 pulse that is the only phase high and that comes from a
legal ring state.

Every new node sits within 0.02 mV of a rail in power-down. The pull-ups
have no voltage across them there, and the NOR's pfets are high-threshold.

## Timing

The timeout is the time from the last fall of the watched phase that was
refreshed longest ago to the fall of `running` (timeout_ns of the
clkgen_recover bench). With CLK4X running, a watched node waits three
periods for its next refresh, 7.5 ns at 400 MHz.

| Corner | Timeout | clear_ns in the bench (1.28 GHz) |
|---|---|---|
| tt | 43.5 ns | 43.0 ns |
| ss_cold | 58.2 ns | 57.1 ns |
| ss_hot | 57.4 ns | 56.3 ns |
| ff_hot | 32.0 ns | 31.5 ns |

At the stop, the watched phase that times out fell one period (phase 1 or 3
held) or two periods (phase 2 or 4 held) before the last ring clock. A pause
shorter than the timeout less two periods therefore keeps `running` high, and
`running` clears at most the timeout less one period after the last CLK4X
edge. The four stops of the bench at ff_hot and ss_cold put the remainder,
from edges and gate delays, between −0.1 and +0.5 ns, which the table
includes.

| Corner | Longest pause that keeps running high, 400 MHz / 1.28 GHz | Longest time to clear, 400 MHz / 1.28 GHz |
|---|---|---|
| ff_hot | 26.9 ns / 30.3 ns | 29.9 ns / 31.7 ns |
| ss_cold | 53.0 ns / 56.5 ns | 56.1 ns / 57.8 ns |

These rows are derived from the measured timeout. The bench measures the
1.28 GHz clearing time directly for phase 3 (ff_hot) and phase 2 (ss_cold)
held, and running_held_400 checks that `running` holds at 400 MHz.

## Failures met on the way

| Failure | Cause | Fix |
|---|---|---|
| At ss_cold `running` stayed high through the 20 µs stops while `running_n` sat at 0.48 V | A 0.42 µm clearing pfet was no stronger than the latch's keeper nfet at 1.62 V and −40 °C | Widen the clearing pfet to 1.5 µm |
| At ff_hot `running` rose in the period after a pause in which all four phases were high | The first set stack needed only PH4 and fresh watched phases | Add q2 and q3 to the set stack |

## Runs

`signoff sim signoff/meinpathfilter.toml clkgen_recover --corner C` at
commit c10ba63, with the clock generator on its schematic and the switch
bank and driver extracted. The two failures come from earlier versions of
the same bench on the working copy before that commit. The logic model of
the ring patterns is not kept in the project.
