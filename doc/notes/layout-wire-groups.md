# Source-side cut counts in the first wire netlist

## Failure

The first `ip/swbank_wires.spice` written by `layout/swbank.py` gave each
source side 280 licons (`RS1LICON ... mrcn m=280`) where the drawing has 560
that carry a switch's source current (20 source strips of two columns of 14).
The via counts of the source side were wrong in the same way, so the source
side read nearly twice its real resistance.

## Cause

A strip was chosen for a switch by whether it served one of the switch's
fingers, whatever its kind. The drain strips next to the switch's fingers
were therefore counted with its source strips.

## Fix

The counting (`layout/wires.py`) selects strips by kind as well as by switch,
and counts the fingers from the strips that carry current, so that a strip
drawn without cuts drops out. `tests/test_swbank_wires.py` checks 1120 cuts
for both strip patterns of the present drawing against 560 for a source strip
of half the columns, a mixed set against its hand count, and the counts of
the drawn bank at 40 and 52 fingers.
