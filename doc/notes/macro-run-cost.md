# Whole-macro runs over their CPU budget

## Failure

A whole-macro transient must stay within 3 CPU-minutes at tt. Three benches
did not.

| Bench | First form | CPU at tt |
|---|---|---|
| f320 | 520 ns, 50 ps steps | 3 min 44 s to 3 min 54 s |
| wake | 700 ns, 100 ps steps | 4 min 31 s |
| pd | two runs of 50.4 µs, 1 ns steps, centre tone on | stopped unfinished after 6 min 52 s |

These CPU times were taken while other runs shared the machine, and a run
alone takes less (f180 took 2 min 10 s alone and 4 min 34 s beside seven
other runs), so the time-point counts that each bench prints
(`tran_points`) are the figures to compare.

## Cause

Every run carries the sequencer's 330 kit-cell transistors, the clock
generator and eight drivers, so each time point is costly, and the switching
edges force short steps in every CLK4X period. The pd bench also kept the
100 MHz centre tone on through its 50 µs hold, which held the step near 1 ns
long after both clocks had stopped.

## Fix

The f180 bench runs for 440 ns and f100 for 400 ns. At 440 ns, f320 took
3 min 42 s (21 718 points) and f434 4 min 10 s (26 106 points) at tt with one
other run beside them, and f180 took 2 min 10 s (15 829 points) alone, about
8 ms a point. f320 now runs for 360 ns (17 680 points, 2 min 26 s alone) and
f434 for 340 ns (20 013 points, 2 min 48 s with one other run), which still
leaves at least 240 ns of start-up before their 100 ns window. The shorter records
read slightly more loss, because the baseband capacitors have not quite
settled: 3.49 dB against 3.43 dB for il_320 at tt, and 4.47 dB against
4.39 dB for il_434 at tt.

The wake bench runs for 600 ns with 100 ps steps. A 450 ns record was tried
first, and at every corner its last 20 periods still spread over 0.37 dB, so
the measurement refused it. The baseband capacitors settle with a time
constant near 50 ns, and 600 ns holds the wake-up and 20 settled periods at
100 MHz. The pd bench runs with no tone and 10 ns steps through the hold,
and its two runs then took 5 min 41 s together beside other runs (13 649 and
13 584 points). Every deck uses the KLU solver, which gave the same f180
figures to 0.01 dB and about a tenth less CPU.

## Retimed clock generator

The retimed clock generator made every whole-macro point about a quarter
dearer (f100 at tt alone: 141 s for commit a2b4335 against 176 s with the
retimers), and the `.ci/run` of commit cdab002 took 33 min 57 s of wall time
and 203 CPU-minutes on 8 cores. The mismatch bench was the largest share, 40
runs of 80 s, and about a quarter of each went into its turn-on sweep, a DC
sweep of the whole deck in 1 mV steps. The sweep now takes 5 mV steps and the
transient runs for 20 ns instead of 24 ns, which still leaves four whole
periods after the first phase at 5.2 ns. The late CLK4X case of the clkgen
bench now steps at most 10 ns through its 20 µs wait, since the clock source
sets a breakpoint at every edge after it, and the bench's tighter tolerances
(trtol=1, reltol=1e-4) keep the steps short through the gate edges. At
ss_cold the mismatch figures came out the same to 0.01 ps (gap 101.3 to
120.8 ps over 20 samples). Twenty mismatch samples at ss_cold took 110 s of
wall time on 8 cores, about 44 s each against 80 s in that CI run. The late
case alone took 10 210 points in place of 22 855, and each clkgen corner about
270 to 330 s alone.

## Still over 30 minutes

The `.ci/run` of commit 420e328 still took 34 min 52 s of wall time and 190
CPU-minutes. Its spec stage took 1647 s and its fault stage 334 s. The fault
stage runs the pd bench at ff_hot alone, after the spec stage. Each run's time,
from its folder under `build/signoff/meinpathfilter/`, shows three causes:

| Cause | Seen in that run |
|---|---|
| The pd bench ran the macro for 400 ns before EN fell, and stepped at most 10 ns through its 50 µs hold | 13 763 and 13 787 points at tt, of which about 8 500 a run were spent while the macro ran and 4 540 in the hold; 330 to 466 s for each corner, and 326 s alone in the fault stage |
| Every clkgen start ran for 36 ns in 4 ps steps, though only the first start's power needs that long | about 10 100 points for each of the eight starts and 10 210 for the late start; 492 to 535 s for each corner |
| The pd runs at tt, ss_cold and ss_hot started last, after the 40 mismatch samples, and ran for about 360 s after every other run had ended | the spec stage ended 1647 s after it started, against about 1425 s for its CPU time spread over 8 cores |

The fixes:

- EN now falls at 250 ns. This is 80 ns after the slowest wake-up of the wake
  bench (0.17 µs), and CLK40 and CLK4X stop at the same times relative to EN
  as before.
- The hold steps at most 100 ns, since nothing switches in it. The hold is
  still 50 µs long, and the current is still taken from its last 10 µs.
- The first clkgen start still runs for 36 ns. The other seven stop at 21 ns,
  and the measurement takes the last four whole periods of each start. So the
  first period after a start is among those judged.
- The rows pd_nodes and pd_leak_budget now stand before the gate rows.

These cuts left the figures unchanged. The clkgen records of that CI run,
cut to 21 ns and measured over four periods, give the same gaps and edges
within 0.2 ps. gap_max is 19.43 ps against 19.23 ps at tt, because the first
period now counts, and the same values elsewhere. The new pd deck gives
2.058 µA and 0.236 mV at ff_hot, against 2.058 µA and 0.24 mV. It takes
5 964 and 5 976 points, and the clkgen bench at ss_cold takes 61 650 points
in place of about 91 000.

The `.ci/run` of commit 1a91550, in a fresh clone with an empty HOME, took
24 min 20 s of wall time and 158 CPU-minutes. Its spec stage took 1161 s and
its fault stage 195 s, and every figure matched that of 420e328 within 0.2 ps
and 0.001 mV. Each run's time points and its time under the 8-wide load of
that spec stage:

| Bench | Time points at tt, ss_cold, ss_hot, ff_hot | Seconds at each corner |
|---|---|---|
| f100 | 11 892, 11 562, 10 906, 11 971 | 209, 220, 194, 211 |
| f180 | 16 586, 15 629, 14 990, 16 733 | 320, 280, 253, 318 |
| f320 | 17 711, 16 299, 15 758, 17 974 | 369, 349, 316, 379 |
| f434 | 19 890, 18 699, 17 501, 21 185 | 435, 397, 336, 444 |
| wake | 14 097, 14 088, 13 141, 14 342 | 271, 258, 243, 254 |
| pd, both runs | 11 741, 12 416, 11 671, 11 940 | 205, 220, 205, 191 (189 alone in the fault stage) |
| clkgen, nine starts | 63 070, 61 640, 60 830, 65 783 | 262, 237, 244, 272 |
| clkgen_mc, 40 samples | 5 282 each | 1245 in all |

A whole-macro point costs about 20 ms under that load (f320 at tt: 17 711
points in 369 s), and a clkgen point about 4 ms.

| Figure | Command |
|---|---|
| the CI figures | `bash .ci/run` in a fresh clone of 1a91550 with an empty HOME; times from each run folder under `build/signoff/meinpathfilter/` |
| pd at ff_hot | `signoff sim signoff/meinpathfilter.toml pd --corner ff_hot` |
| clkgen at ss_cold | `signoff sim signoff/meinpathfilter.toml clkgen --corner ss_cold` |
| the cut records | `python3 -m meas.clock --periods 4` on the records of the CI run of 420e328, with starts 1 to 7 cut at 21 ns |
