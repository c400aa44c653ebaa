# Clock generator: the gap does not hold over corners

## Failure

The gap between adjacent switch gates at 0.75 V must lie between 0 and 25 ps
at every corner (Design review, R2). With the decoder tuned for about 10 ps at
tt, the one-offset cut of the clock generator bench (one start offset, 22 ns)
gave the gaps below.

| Attempt | Decoder stack, driver first-stage nfet | ff_hot | tt | ss_hot | ss_cold |
|---|---|---|---|---|---|
| 1 | 8.5 µm, 4 µm | −11 ps | 10 ps | 24 ps | 43 ps |
| 2 | 7 µm, 8 µm (balanced driver) | −22 ps | 5 ps | not run | 60 ps |
| 3 | 10 µm, 2 µm (skew in the driver) | 39 ps | 61 ps | not run | 92 ps |

## Cause

The gap is the small difference of two large delays. The ring's rising output
is one TSPC stage late, and the decoder or the driver is skewed by about as
much to make up for it. Both terms scale with the gate delay of the corner,
so their difference moves by 50 to 80 ps between ff_hot and ss_cold, which is
more than the 25 ps window. Moving the skew from the decoder to the driver
(attempt 3) or balancing the driver (attempt 2) made the spread worse.

## Status

Attempt 1 is the design, centred at tt. After the driver's last-stage pfet
became a high-threshold device (see the note on power-down current), the
sign-off run of the first cut gave gaps of 13 to 16 ps at tt, 24 to 36 ps at
ss_hot, 29 to 56 ps at ss_cold and −11 to −7 ps at ff_hot (schematic), over
eight start offsets and a late CLK4X. The gap rows stay on the pending list.
The fix that removes the spread is to retime each decoded phase in a CLK4X
flop, so that both edges of every phase come from a clock edge through the
same path (Design review, R4).
