# Clock generator: adjacent phases overlapped

## Failure

The first cut of `clkgen` decoded each phase as the NOR of two ring outputs
with a wide pfet stack (a 16 µm shared header and 8 µm stacks) and 1.5 µm
pull-downs. In the `clkgen` bench at tt every pair of adjacent switch gates
overlapped by 58 to 68 ps at 0.75 V, and the phase widths were 843 ps
against 781 ps for a quarter of the 1.28 GHz period.

The same cut also reused eight instance names (`XP8` to `XP11`, `XN9` to
`XN12`) for the ring clock gate and the decoders. ngspice stops on the
second definition ("device already exists"), so every whole-macro run of a
coil sweep started at that time failed.

## Cause

A TSPC flop with an inverting output pulls its output low in one stage after
the clock edge and pulls it high in two (the middle node falls first). A
phase starts on a falling ring output and ends on a rising one, so at the
decoder output the next phase starts about one TSPC stage, 70 ps at tt,
before the current one ends. The fast pfet stack did nothing to take that
up, and the driver's late rise did not make up for it.

## Fix

The decoder pull-downs were widened to 3 µm and the stacks were narrowed to
8.5 µm behind an 18 µm header for each phase, so the start of a phase is
slowed by about one TSPC stage. The clock generator bench, cut to one start
offset and 22 ns, then gave gaps of 10 to 13 ps at tt with widths of 770 ps.
The names were made unique, and every MOSFET got its junction areas and
perimeters.
