# Clock generator: running clears when CLK4X stops

## Failure

While building the clearing of `running` (Design review, R26), two forms of
it failed in the clkgen_recover bench:

| Failure | Cause | Fix |
|---|---|---|
| At ss_cold `running` stayed high through the 20 µs stops while `running_n` sat at 0.48 V | a 0.42 µm clearing pfet was no stronger than the latch's keeper nfet at 1.62 V and −40 °C | widen the clearing pfet to 1.5 µm |
| At ff_hot `running` rose in the period after a pause in which all four phases were high | the set stack needed only PH4 and fresh watched phases | add the ring's phase-1 state (q2 and q3) to the set stack |

## Design

Phases 1 and 3 each discharge a node through the minimum nfet that already
balanced the load of the set device, and two long pfets pull it back up with
a pfet gate capacitor setting the time constant. When CLK4X stops, at most
one phase stays high, so one node rises, and their NOR clears the latch.

| Corner | Timeout | clear_ns at 1.28 GHz |
|---|---|---|
| tt | 43.5 ns | 43.0 ns |
| ss_cold | 58.2 ns | 57.1 ns |
| ss_hot | 57.4 ns | 56.3 ns |
| ff_hot | 32.0 ns | 31.5 ns |

A watched node waits three periods for its refresh, 7.5 ns at 400 MHz, and
running_hold_400 shows that `running` holds there.

## Runs

`signoff sim signoff/meinpathfilter.toml clkgen_recover --corner C` at
commit c10ba63, with swbank and drv extracted. The two failures come from
the same bench on earlier working copies.
