# Clock generator: phase 1 came out as a runt

## Failure

With the slower decoder that closed the phase overlap, `first_phase` read 2 at
tt. The first phase 1 pulse reached 0.9 V at the decoder output and less at
the switch gate, so phase 2 was the first gate to cross 0.75 V.

## Cause

The ring left reset on the first retiming flop and stepped half a period
later, but the decoders were enabled by the second flop, one period after the
first. Enable therefore rose only half a period before the ring's second
step, and the slow pfet stack had about 300 ps to raise phase 1. The
decoders could not be enabled earlier, because the reset state of the ring
(q1..q4 = 0011) decodes phase 4.

## Fix

The ring clock is now held low until the second retiming flop is set, and
phases 1 to 3 are enabled by that flop, half a period before the ring's
first step. Phase 4 has its own header and enable, set by a static latch on
q1, which rises two steps before phase 4 is due, so the reset state can
never open phase 4. Each phase now has its own header, and q2 to q4 carry a
dummy gate that matches the latch's load on q1. The one-offset cut of the
clock generator bench gave `first_phase` = 1 at tt, ss_hot, ss_cold and
ff_hot.
