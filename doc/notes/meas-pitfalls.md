# Measurement pitfalls

These failures were met while the measurement modules and their tests were
written. Each one says something about how the code must be built.

## Tone phase off by half a turn

The first closed-form tone integral gave the right amplitude with the phase off
by π. The slope term of each segment had the wrong sign. Over whole periods of a
steady tone the two end terms cancel, so the slope terms carry the whole result
and a flipped sign only turns the phasor round. A test of amplitude alone cannot
see this, so the tone test checks the phase of a known cosine too.

## Leakage between tones on uneven steps

A source tone was first counted as missing below 1e-6 of the peak of `vemf`. A
record that held the centre tone alone still passed, because linear
interpolation of a 100 MHz sine on uneven steps of about 100 ps leaked 1e-5 of
it into the tones 50 MHz away. The limit was raised to 1e-3 of the peak, which
still refuses a missing tone.

## Steps in the tables

The reader treats a table as linear between rows, and refuses two rows at the
same time. A step in a synthetic table therefore becomes a ramp from the row
before it, which moved a mean current by 0.7 %. Tests place a row 1 ps before
each step. Simulated waveforms have no true steps, so deck output is not
affected.

## Round trip of written tables

Tables written with 16 significant digits did not read back to the same
floating-point times. The writer uses 17 digits, as a double needs.

## Negative option values

The option parser reads `--t-enable -1e-9` as two options, because it only
takes plain negative numbers without an exponent as values. Write
`--t-enable=-1e-9`.
