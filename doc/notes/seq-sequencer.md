# Sequencer

The sequencer `seq` (`rtl/seq.sv`) starts and stops the filter. It runs on
CLK40, and every flop in it is cleared asynchronously by EN low or RST_N low.
Only the release of that clear is synchronised, so the macro stops even when the
host has already stopped both clocks.

When EN rises, two flops on CLK40 synchronise it, and `run` rises on the second
rising edge. `pch` falls one gate delay later, which releases the precharge of
the baseband capacitors. `clkgen` retimes `run` with CLK4X, starts the divider
and returns `running` once the divider has completed a cycle. `running` passes
through two synchroniser flops into a count of six flops, which fills while the
synchronised `running` is high and clears as soon as it is low. READY is the
count's last flop, so it rises six CLK40 cycles (150 ns) after the synchronised
`running`. READY therefore never rises while the output is still the
unfiltered through path, however late CLK4X starts. When CLK4X stops and
`clkgen` clears `running`, READY falls on the third CLK40 edge (note "READY
stayed high after running fell").

When EN or RST_N falls, `run` and `ready` fall without a clock edge. `pch` rises
only after a chain of five `sky130_fd_sc_hd__clkdlybuf4s50_1` cells, so the
precharge switches close after the bank switches have opened. The decoder and
driver path from `run` to the switch gates must stay below 0.3 ns, and the chain
must give at least 1 ns at the fast corner.

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk40` | input | 40 MHz sequencer clock, may stop in power-down |
| `en` | input | enable, asynchronous, active high |
| `rst_n` | input | power-on reset, asynchronous, active low |
| `running` | input | from `clkgen`, high once the divider has completed a cycle, asynchronous to CLK40 |
| `run` | output | starts `clkgen`, high while enabled |
| `pch` | output | gate of the precharge switches, high while off |
| `ready` | output | READY, high once the output has settled |
| `VDD`, `VSS` | supply | in the SPICE netlist only, one domain |

## Timing

| Event | Result | Source |
|---|---|---|
| EN rises | `run` rises on the second CLK40 rising edge | RTL and gate testbench |
| `run` rises | `pch` falls 0.19 ns later at tt | transistor run |
| `running` rises | READY rises on the eighth CLK40 rising edge (two synchroniser edges and six counted) | RTL and gate testbench |
| `running` falls with EN high | READY falls on the third CLK40 rising edge | RTL and gate testbench |
| EN or RST_N falls | `run` and `ready` fall within 0.45 ns at tt, with no clock | transistor run |
| `run` falls | `pch` rises 1.88 ns later at tt, 1.34 ns at the fastest crossing | transistor run |

## Building the netlist

Run `make seq` from the project root. The target runs Yosys with
`rtl/synth.tcl`, which maps the RTL onto sky130_fd_sc_hd with the typical
Liberty, and then `scripts/netlist_spice.py`, which turns the Yosys JSON netlist
into `build/seq.spice`. The converter takes each cell's pin order from the
kit's own `sky130_fd_sc_hd.spice`, connects VPWR and VPB to VDD and VGND and
VNB to VSS, and ties constant inputs straight to a rail. It writes no cell
definitions, because the simulator gets the kit cells by name. It stops with an
error on any cell that is not a kit cell, on an open pin and on a garbled input.

The netlist contains 22 cells and 360 transistors:

| Cell | Count | Use |
|---|---|---|
| `sky130_fd_sc_hd__dfrtp_1` | 10 | EN synchroniser (2), `running` synchroniser (2), READY count (6) |
| `sky130_fd_sc_hd__clkdlybuf4s50_1` | 5 | `pch` delay chain, instantiated in the RTL |
| `sky130_fd_sc_hd__and2_0` | 6 | clear from EN and RST_N (1), READY count (5) |
| `sky130_fd_sc_hd__nor2_1` | 1 | `pch` |

## Testing

Run `make seq-bench`, or `python3 benches/seq/run.py FOLDER` from the project
root. Sign-off runs the same script as its command bench `seq`, in its own
folder. The script synthesises `rtl/seq.sv` with `rtl/synth.tcl` into the
folder, compiles both testbenches in Icarus around the RTL and around the gate
netlist with the kit's functional Verilog models, and prints two figures:

| Figure | Meaning | Row |
|---|---|---|
| `failures` | failed checks of the self-checking testbench, RTL and netlist together | seq_bench |
| `reset_unknowns` | unknown or floating outputs in the reset test, both designs and three seeds | seq_reset |

It exits non-zero, and prints no figure, when a tool or file is missing, a
compile or simulation fails, or a testbench does not print its result line.
`python3 -m pytest -q tests/test_seq_rtl.py` (or `make seq-test`) runs the
script once on the tree and checks these failure paths.

### Self-checking testbench

`benches/seq/seq_tb.sv` drives the design and the reference model
`benches/seq/seq_model.sv` with the same inputs. The model follows the behaviour
edge by edge: EN low or RST_N low clears it at once, `run` rises on the second
CLK40 edge after the clear is released, and READY is high after an edge when
`running` was high at six edges in a row that ended two edges earlier. A model
of the clock generator raises `running` a set time after `run` rises and drops
it when `run` falls or CLK4X stops.

Every 2.5 ns, whether or not CLK40 runs, the testbench checks that:

- `run` and READY equal the model's,
- `pch` is low while the model's `run` is high, and high from 5 ns after it fell,
- READY is never high while `pch` is high or `run` is low.

Directed checks add the edge counts (two from the release of the clear to
`run`, eight from `running` to READY, READY low by the third edge after
`running` falls) and the outputs with CLK40 stopped. The inputs change at
arbitrary times, always 3 ps past a 10 ps step, so that they never meet a
CLK40 edge or a sample. The seed is fixed (20261).

| Scenario | Stimulus |
|---|---|
| power-on reset | EN and RST_N from unknown, EN high under RST_N |
| wake at phases across the cycle | EN rises at ten phases, `running` 5 ns to 250 ns after `run` |
| running late or never | `running` 300 ns to 3 µs after `run` (Design review, R8), or not within 3 µs |
| CLK40 stopped at EN falling | CLK40 stopped 0 to 50 ns after EN falls or 7.3 ns before, held 1 µs, and EN raised again before CLK40 returns (Design review, R6) |
| EN toggled during the start | EN pulses within a cycle and across one edge, EN low before `running` and for 3 ns in the count, twelve seeded runs of up to six toggles |
| running dropped while EN is high | CLK4X stopped for 1 ns to 2 µs with READY high, and once in the count (Design review, R26) |
| RST_N pulses | RST_N at each step of the start, while READY is high and while off, with CLK40 running and stopped |
| random walk of 600 steps | EN, RST_N, CLK40, CLK4X and the `running` delay changed at random |

Each failed check prints its scenario, time, expected and seen values (the
first 20 in each scenario), and each scenario prints its checks and failures.
A run covers 3545 CLK40 cycles and 267 735 checks for each design and takes
about 2 s of CPU for each design, compile included.

The kit's Verilog models have zero delay, so the testbench cannot see the
`pch` delay or a glitch. These are measured on transistors.

### Reset test

`benches/seq/seq_reset.sv` holds RST_N low from time zero for six CLK40 cycles
while EN and `running` change at random, releases it between two edges and
goes on changing them. From the release it samples `run`, `pch` and READY ten
times a cycle for 40 cycles and counts every x or z. It runs with the seeds
20261, 7 and 40961, about 390 samples each, in 0.2 s of CPU for each design.
The netlist's flops start unknown and clear on the RST_N level. The RTL's flops
clear on the first CLK40 edge under RST_N, because a level that is already low
at time zero is no edge.

### Planted fault

`tests/faults/ready_early.patch` clears the `running` synchroniser and the
READY count by RST_N alone, so READY outlives EN and is high while `pch` is
high. Sign-off expects row seq_bench to fail with it. On a patched copy the
command bench gave `failures = 40366` (20 183 on each design).

## Transistor runs

These runs were made on the netlist of 17 cells, before the READY count was
changed. The count's five `and2_0` cells are not on any path from EN, RST_N or
`run` to an output, and the runs have not been repeated.

`build/seq.spice` was simulated in ngspice with the kit's cell subcircuits and
the sky130 device models, one thread, a 50 ps maximum step and 1.2 µs of
stimulus (24 573 time points at tt). CLK40 runs at 40 MHz with 100 ps edges.
EN rises at 55.3 ns, `running` rises at 150.3 ns, and EN falls at 500.7 ns
with CLK40 stopped low from 500 ns, so no clock edge follows EN. A second wake
follows, and RST_N falls at 1000.7 ns with CLK40 stopped again. `run` is
loaded by two `nand2_1` and four `inv_1` inputs, READY by one `inv_1` and `pch`
by two `pchg` cells. The tt run took 63 s of CPU time, model loading included.

At every corner `run` rose on the second edge after EN, READY rose 150 ns after
the second edge after `running`, and at 590 ns and 1190 ns `run` and READY were
low and `pch` was at VDD.

| Process, supply, temperature | `run` rise to `pch` fall | EN fall to `run` fall | `run` fall to `pch` rise (EN) | `run` fall to `pch` rise (RST_N) |
|---|---|---|---|---|
| tt, 1.80 V, 27 °C | 0.19 ns | 0.43 ns | 1.88 ns | 1.88 ns |
| ff, 1.98 V, 85 °C | 0.16 ns | 0.33 ns | 1.47 ns | 1.46 ns |
| ff, 1.98 V, −40 °C | 0.14 ns | 0.29 ns | 1.34 ns | 1.34 ns |
| ff, 1.62 V, 85 °C | 0.20 ns | 0.42 ns | 2.04 ns | 2.04 ns |
| ss, 1.62 V, 85 °C | 0.28 ns | 0.68 ns | 2.83 ns | 2.83 ns |
| ss, 1.62 V, −40 °C | 0.29 ns | 0.64 ns | 3.08 ns | 3.07 ns |

The supply current of `seq` alone with CLK40 stopped was 3.0 nA (EN low) and
1.7 nA (RST_N low) at tt, and 6.9 nA and 5.3 nA at ff, 1.98 V, 85 °C.

## Limitations

The kit's cell subcircuits give no junction areas and `build/seq.spice` has no
estimated wire loads. The whole-macro benches simulate this synthesised
netlist, not the routed one of the flow bench, which adds port buffers, two
removal-repair buffers and a clock tree (note "Sequencer through the stock
OpenROAD flow"). No transistor run of the routed netlist has been made.
