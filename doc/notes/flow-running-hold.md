# Hold repair on the running synchroniser

## Failure

The first SDC gave `running` an input delay on CLK40 of 5 ns (max) and 0 ns
(min), like EN and RST_N. Hold repair then put a `dlygate4sd3_1` (hold10)
between the port and the first synchroniser flop, because the propagated
CLK40 latency made the zero-delay path a hold miss.

When `running` had only a max delay, the floorplan's `check_setup` reported
one input port without an input delay (`running`) and one unconstrained
endpoint (the first synchroniser flop, then `running_pipe[0]`, pin D),
although the max delay was timed.

## Cause

`running` comes from the clock generator on CLK4X and is asynchronous to
CLK40, so a hold check against CLK40 has no meaning, and padding the
synchroniser's input only adds delay. OpenSTA counts an endpoint reached only
from an unclocked port as unconstrained even when a max delay covers it.

## Fix

`flow/seq.sdc` gives `running` a zero input delay on CLK40, which only ties the
port to a clock, a `set_max_delay 5.0 -ignore_clock_latency` from the port,
and a `set_false_path -hold` from it. The next run had no hold buffer on
`running`, `check_setup` printed no warning, and the worst setup slack
(4.14 ns) is now the max-delay path into that flop at the slow corner.
