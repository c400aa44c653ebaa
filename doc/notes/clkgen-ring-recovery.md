# Clock generator: the ring did not recover from a wrong state

## Failure

Four inverting TSPC flops in a ring only rotate their pattern, so a ring
that leaves its four legal states never comes back (Design review, R26). The
clkgen_recover bench shows this on the circuit before the fix. At ff_hot,
with CLK4X stopped for 20 µs after 25 cycles and `run` high, the gates
behaved as follows after the restart.

| Case | Gates after the restart | `running` |
|---|---|---|
| CLK4X stopped low | all four phases rise and fall together, every other period | stays high |
| CLK4X stopped high | no phase rises | stays high |
| ring forced to 0101 | no phase rises | stays high |
| ring forced to 0000 | all four phases together, every other period | stays high |
| ring forced to 1101 | phases 2 and 3 together, then 1 and 4 together, with an empty period between | stays high |

No case reached a steady phase sequence within the 20 periods of the
record (start_recover_periods and stop_recover_periods read 20,
running_cleared read 0).

## Cause

While CLK4X is stopped the flops' dynamic nodes float and drift. The ring
then holds whatever pattern they leave, and every pattern outside the legal
cycle repeats forever. Nothing in the clock generator noticed that the phases
had stopped, so `running` and READY stayed high.

## Fix

The first flop now takes the inverse of q2 (`q2_n`, from a minimum inverter)
in place of q4. In the four legal states the two are the same bit, so the
legal sequence and the start in phase 1 are unchanged. Flops 1 and 2 then
form a two-bit Johnson counter, whose four states are all legal, and flops 3
and 4 copy it, so the ring is legal after two ring clocks from any pattern.
Counted at the gates, every one of the 16 patterns gives one phase at a time
in order from the fifth CLK4X period after the restart (0101 and 0100 are
the slowest). A dummy gate on q4 gives it back the load of the flop input
that it lost. The running flag, which now clears when CLK4X stops, is
described in the note "Clock generator: running clears when CLK4X stops".

## Results

The recovery figure is the time from the first CLK4X edge after the pause to
the first gate pulse after which the phases come one at a time in order, each
about one period wide, at 0.75 V and at VDD/2 on both banks. It includes the
delay from the ring clock to the gates.

| Corner | start_recover_periods | stop_recover_periods | phases high at once | running_cleared, running_restored |
|---|---|---|---|---|
| tt | 4.68 | 4.18 | 1 | 1, 1 |
| ss_cold | 4.97 | 2.47 | 1 | 1, 1 |
| ss_hot | 4.93 | 4.43 | 1 | 1, 1 |
| ff_hot | 4.56 | 4.06 | 1 | 1, 1 |

The gate figures of the clkgen bench move by at most 0.16 ps. The ring's
activity loads the ring clock that the retimers share, so any change in the
ring shifts the gate edges slightly. A 0.84 µm inverter without the q4 dummy
and wider devices on q2 and q3 moved the gaps by up to 0.26 ps at ss_cold.

| Figure | Corner | Before | After |
|---|---|---|---|
| divider_start | tt, ss_cold, ff_hot | 1 | 1 |
| gap_min_ps, gap_max_ps | ff_hot | 3.725, 5.512 | 3.770, 5.536 |
| gap_min_ps, gap_max_ps | tt | 17.172, 19.429 | 17.234, 19.475 |
| gap_min_ps, gap_max_ps | ss_cold | 35.683, 39.052 | 35.843, 39.143 |
| fall_ps, rise_ps | ff_hot | 68.45, 122.90 | 68.44, 122.89 |
| fall_ps, rise_ps | ss_cold | 81.92, 183.96 | 81.92, 183.96 |
| clkgen_power_mw | tt | 1.0254 | 1.0307 |
| idd_ua, node_rail_mv (pd) | ff_hot | 2.058, 0.236 | 2.057, 0.236 |
| logic_leak_ua (leak) | ff_hot | 0.4673 | 0.4674 |

A one-start copy of the clkgen bench at 1.736 GHz and ss_cold still gives
divider_start 1 and gaps of 33.7 to 36.4 ps, so the inverter in the first
flop's input leaves the ring its margin.

## Bench cost

The clkgen_recover bench takes 86.6k to 93.4k time points per corner: about
9.0k for each of the three forced patterns (4 ps steps), 26.4k to 30.6k for
each 20 µs pause and 7.0k to 7.5k for 80 ns at 400 MHz. It ran in about two
minutes per corner beside one other simulation.

## Failures met on the way

| Failure | Cause | Fix |
|---|---|---|
| With the 20 µs pauses bounded by 10 ns steps, all four phases rose during a stop at ff_hot | While CLK4X is stopped high, the ring keeps changing state as its dynamic nodes leak, and a 10 ns step let the solver flip a held retimer latch. With 1 ns steps the latch holds. | Bound the pauses by 1 ns |
| The gaps moved by up to 0.5 ps at ss_cold | Detector devices added to PH2 and PH4, with dummies on PH1 and PH3 | Watch PH1 and PH3 through the devices that already balanced the load of the running set device |

## Runs

Every figure is from `signoff sim signoff/meinpathfilter.toml BENCH --corner
C` with the clock generator on its schematic and the switch bank and driver
extracted (`make build`). The figures before the fix come from commit
8ced905 (clkgen, pd and leak) and ae5377e (clkgen_recover), those after it
from commit c10ba63. The pattern count comes from a logic model of the
ring and the retimers, and the 1.736 GHz check from a copy of the clkgen
bench that is not kept in the project.
