# READY stayed high after running fell

The clock generator clears `running` while EN is high when CLK4X stops
(Design review, R26), and READY must then fall within the latency of the
`running` synchroniser. Run on the sequencer of commit 4b3b17b, the
self-checking sequencer bench found READY high for eight CLK40 edges after
`running` fell, on the RTL and on the gate netlist alike:

```
seq_tb: FAIL running dropped while EN is high at 47400.100 ns: READY 3 edges after running fell: expected 0, saw 1 (en 1 rst_n 1 running 0 clk40 running)
seq_tb: running dropped while EN is high: 26598 checks, 354 failures (334 not printed), 528 cycles
```

The command bench gave `failures = 708` (354 on each design) and
`reset_unknowns = 0`. Every other scenario passed.

## Cause

`running` passed through a plain shift register of eight flops, two to
synchronise it and six to count, and READY was the last stage. The register
delayed the fall of `running` exactly as much as its rise, so READY announced a
settled filter for 150 ns after the banks had stopped switching. A `running`
pulse of one CLK40 cycle would also have come out as a READY pulse eight edges
later, although the divider had not run for the counted cycles.

## Fix

The six counting flops now form a count that fills while the synchronised
`running` is high and clears as soon as it is low. READY is the count's last
flop. It still rises on the eighth CLK40 edge after `running` rises, and it
now falls on the third edge after `running` falls (two synchroniser edges and
its own flop). An AND of the synchronised `running` with the count would fall
one edge earlier, but it can glitch when `running` is low for a single sample,
because the synchroniser output then rises on the same edge at which the count
clears. A registered READY cannot glitch, so it was chosen.

The netlist now has 22 cells. Five `and2_0` gate the count, and there are
still ten flops. In the leak bench at tt, `seq_leak_ua` went from 0.00039 µA to
0.00042 µA, and at ff_hot from 0.0034 µA to 0.0036 µA. The READY output and the
paths from EN, RST_N and `run` to the outputs are the same cells as before,
but the transistor runs in "Sequencer" were not repeated.

## Runs

`python3 benches/seq/run.py SCRATCH` on a copy of the project with the
sequencer of commit 4b3b17b showed the failure. The same command and
`signoff sim signoff/meinpathfilter.toml seq` on the fixed RTL gave
`failures = 0` and `reset_unknowns = 0`. The leak figures come from
`signoff sim signoff/meinpathfilter.toml leak --corner tt` and
`--corner ff_hot` on both netlists.
