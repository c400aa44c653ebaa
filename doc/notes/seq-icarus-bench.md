# Icarus testbench pitfalls

Two faults in the first version of the `seq` testbench reported failures that
were not in the design. Both were fixed in the bench.

## Reset from time zero

EN and RST_N were given initial values of 0 in their declarations. The
sequencer's flops are written as `always_ff @(posedge clk40 or negedge
clear_n)`, and a value that is already 0 when the process starts is no edge.
The flops were never reset, and the outputs stayed unknown until the first
wake. The bench now starts EN and RST_N unknown and drives them to 0 at 0.1 ns,
which is a falling edge. The kit's gate models reset on the level and do not
need this.

## $isunknown on a concatenation

In Icarus 13, `$isunknown({run, pch, ready})` returned 1 with all three
outputs at a known level, so every sample failed with "unknown output". A
three-line module with constant wires gives the same result. The bench now
tests the XOR reduction of the outputs against `1'bx`, which is unknown
whenever any bit is unknown or floating.
