# Clock generator: the ring did not recover from a wrong state

## Failure

Four inverting TSPC flops in a ring only rotate their pattern, so a ring
that leaves its legal states never returns (Design review, R26). At ff_hot,
after a 20 µs CLK4X stop with `run` high, the clkgen_recover bench saw all
four phases pulse together (stopped low), no phase at all (stopped high), and
with the ring forced to 0101, 0000 and 1101 no phase, all four, and two at a
time. `running` stayed high in every case, so READY did too.

## Cause

While CLK4X is stopped the flops' dynamic nodes float and drift, and every
pattern outside the legal cycle repeats forever. Nothing noticed that the
phases had stopped.

## Fix

The first flop takes the inverse of q2 in place of q4. In the legal states
the two bits are equal, so the sequence and the start in phase 1 are
unchanged, but flops 1 and 2 now form a two-bit Johnson counter whose four
states are all legal, and flops 3 and 4 copy it. Any of the 16 patterns gives
one phase at a time from the fifth CLK4X period after the restart. A dummy
gate on q4 restores its load. `running` now clears when CLK4X stops (note
"Clock generator: running clears when CLK4X stops").

| Corner | start_recover_periods | stop_recover_periods | phases high at once |
|---|---|---|---|
| tt | 4.68 | 4.18 | 1 |
| ss_cold | 4.97 | 2.47 | 1 |
| ss_hot | 4.93 | 4.43 | 1 |
| ff_hot | 4.56 | 4.06 | 1 |

The gate rows moved by at most 0.16 ps. The 20 µs pauses need 1 ns steps,
because 10 ns steps let the solver flip a held retimer latch at ff_hot.

## Runs

`signoff sim signoff/meinpathfilter.toml clkgen_recover --corner C`, with
swbank and drv extracted, before (ae5377e) and after (c10ba63) the fix. The
bench then took 86.6k to 93.4k time points per corner. The pauses have since
moved to their own bench, clkgen_pause, at ff_hot.
