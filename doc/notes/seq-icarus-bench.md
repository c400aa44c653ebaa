# Icarus testbench pitfalls

Two faults in the first version of the `seq` testbench reported failures that
were not in the design. Both were fixed in the bench. A third hazard, inputs
that change at a clock edge, is kept out by the timing of the stimulus.

## Reset from time zero

EN and RST_N were given initial values of 0 in their declarations. The
sequencer's flops are written as `always_ff @(posedge clk40 or negedge
clear_n)`, and a value that is already 0 when the process starts is no edge.
The flops were never reset, and the outputs stayed unknown until the first
wake. The bench now starts EN and RST_N unknown and drives them to 0 at 0.103 ns,
which is a falling edge. The kit's gate models reset on the level and do not
need this.

## $isunknown on a concatenation

In Icarus 13, `$isunknown({run, pch, ready})` returned 1 with all three
outputs at a known level, so every sample failed with "unknown output". A
three-line module with constant wires gives the same result. The bench now
compares each output on its own with `===`, which fails on x and z.

## Stimulus at a clock edge

An input that changes in the same time step as a CLK40 edge is sampled by the
design and by the reference model in whichever order Icarus runs them, and
the gate netlist's flops update within the edge's own time step. The bench
therefore changes its inputs 3 ps past a 10 ps step and samples 7 ps past one,
while CLK40 edges fall on 12.5 ns steps. The edge count steps in the clock's
own process, before the rising edge, so a process that a flop output wakes
reads the new count on the netlist as well.
