# Whole-macro runs over their CPU budget

## Failure

A whole-macro transient must stay within 3 CPU-minutes at tt, and CI within
30 minutes on 8 cores. The first f320 (520 ns in 50 ps steps) took about
3 min 50 s, wake (700 ns) 4 min 31 s, and pd (two 50.4 µs runs with the tone
on) did not finish in 6 min 52 s. Later the `.ci/run` of commit 420e328 took
34 min 52 s and 190 CPU-minutes.

## Cause

Every run carries the sequencer's kit cells, the clock generator and eight
drivers, and the switching edges force short steps in every CLK4X period.
The pd bench kept the tone on through its hold, ran 400 ns before EN fell and
stepped at most 10 ns in the hold. Every clkgen start ran 36 ns in 4 ps
steps, and the mismatch bench swept its turn-on level in 1 mV steps.

## Fix

- f100 runs 400 ns, f180 440 ns, f320 360 ns and f434 340 ns, which leaves
  240 ns of start-up before the 100 ns window (il_320 reads 3.49 dB against
  3.43 dB at 520 ns).
- wake runs 600 ns, because a 450 ns record still spread over 0.37 dB in its
  last 20 periods.
- pd runs with no tone, EN falls at 250 ns and the hold steps at most 100 ns.
- Only the first clkgen start runs 36 ns. The other seven stop at 21 ns.
- The mismatch sweep takes 5 mV steps and its transient 20 ns.
- Every deck uses KLU, which gives the same figures for about a tenth less CPU.

The `.ci/run` of commit 1a91550 then took 24 min 20 s and 158 CPU-minutes,
and that of 4b3b17b 12 min 26 s and 77 CPU-minutes. Time points at tt are
about 11.9k for f100, 16.6k f180, 17.7k f320, 19.9k f434, 14.1k wake,
11.7k pd and 63k clkgen. A whole-macro point costs about 20 ms under the
8-wide load and about 4 ms alone.

## Runs

`bash .ci/run` in fresh clones of 420e328, 1a91550 and 4b3b17b with an empty
HOME, with times from each run folder under `build/signoff/meinpathfilter/`,
and `signoff sim signoff/meinpathfilter.toml BENCH --corner tt` for each
shortened deck.
